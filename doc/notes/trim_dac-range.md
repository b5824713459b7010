# trim_dac: threshold range and step spread over the corners

## 1. Failure

The threshold per code is expansive, and its scale moves with the corner. In the slicer_trim bench with NB_DAC, code 63 gives 110 mV (tt), 147 mV (ss) and 88 mV (ff), so the data range at ff is short of 94.5 mV, while the step near code 0 is 1.48, 2.27 and 1.18 mV. With NB_ERR at 8 uA per fin, code 63 gives 198 mV (tt), more than 360 mV (ss) and 143 mV (ff), and the step near code 0 is 2.3, 3.3 and 1.8 mV. Transfer runs with a slow bench clock (60 ps edges) also showed a runaway above about 70 mV of trim voltage, which is gone with 10 to 17 ps edges, so the trim gain depends on the clock edge.

## 2. Cause

The DAC step is the LSB current times the load resistor, so it follows rfac by 15% either way, and the trim gain of the slicer rises at ss. The trim pair carries about three times the current of the input pair, so at large codes the input pair is close to fully switched and each code moves the threshold further than near zero.

## 3. Fix

The range at ff was raised rather than the spread removed: 9 kohm loads
and a degenerated p mirror give 1.62 times the former range at every
corner (`slicer-offset-budget.md`), so that the data trims reach the
slicers' offsets under mismatch at ff too (largest data code 56 of 63 in
the sign-off run of commit 8b0250c). The step still follows rfac and the
corner; an LSB current derived from a resistor and a degenerated input
pair remain the candidates for a step that does not.

## 4. Run

slicer_trim bench at tt, ss and ff, and scratch transfer runs of the slicer (bisection on the input against a fixed trim voltage, 12 points from 0 to 85 mV at each corner) combined with DC sweeps of the trim DAC over all 127 codes.

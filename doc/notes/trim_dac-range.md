# trim_dac: threshold range and step spread over the corners

## 1. Failure

The threshold per code is expansive, and its scale moves with the corner. In the slicer_trim bench with NB_DAC, code 63 gives 110 mV (tt), 147 mV (ss) and 88 mV (ff), so the data range at ff is short of 94.5 mV, while the step near code 0 is 1.48, 2.27 and 1.18 mV. With NB_ERR at 8 uA per fin, code 63 gives 198 mV (tt), more than 360 mV (ss) and 143 mV (ff), and the step near code 0 is 2.3, 3.3 and 1.8 mV. Transfer runs with a slow bench clock (60 ps edges) also showed a runaway above about 70 mV of trim voltage, which is gone with 10 to 17 ps edges, so the trim gain depends on the clock edge.

## 2. Cause

The DAC step is the LSB current times the load resistor, so it follows rfac by 15% either way, and the trim gain of the slicer rises at ss. The trim pair carries about three times the current of the input pair, so at large codes the input pair is close to fully switched and each code moves the threshold further than near zero.

## 3. Fix

Not fixed in this version. The candidates are an LSB current derived from a resistor, so that the DAC step no longer follows rfac, and a degenerated input pair, which widens its linear range at some cost in clock-to-output time.

## 4. Run

slicer_trim bench at tt, ss and ff, and scratch transfer runs of the slicer (bisection on the input against a fixed trim voltage, 12 points from 0 to 85 mV at each corner) combined with DC sweeps of the trim DAC over all 127 codes.

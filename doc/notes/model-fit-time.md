# model: the slicer ramp took most of the fit's time

## 1. Failure

The model's fit at one corner (`model/fit.py: fit_corner`) cost 569 CPU
seconds at tt on the previous commit, 482 s of them in the slicer ramp deck
(`model/slicer.py: measure`). A sign-off runs the fit ten times or more (the
model bench, four lanes, the logic bench and three corners of the fault
`tap_dac_sign_backwards`), which put `.ci/run` past its time limit.

## 2. Cause

The ramp deck held six slicers, each with its own trim DAC held at a fixed
code, three SR latches a phase, `clk_buf` and two `sel_mux`, about 1005
transistors, of which the six trim DACs held 720. Almost all ngspice time
goes into loading the devices at each Newton iteration, and the run covered
82 clock periods at a 1 ps step limit. The ramp spanned ±80 mV because the
slicer's memory once reached 35 mV (`doc/notes/slicer-memory.md`), while
every trip lies between 29 mV and 43 mV from zero at the three corners.

## 3. Fix

The ramp deck keeps the slicers, the SR latches, `clk_buf`, the muxes, the
clock and the 2 mV slope a decision. Two things changed.

- Each trim DAC is replaced by its Thevenin form: the open-circuit level of
  TRP and TRN from an operating point of the four DACs at the ramps' codes
  with the lane's bias, behind the admittance of each output from an AC run
  of the same deck. The admittance is read as a resistance (at 10 MHz), a
  capacitance at the node and a capacitance behind a resistance (the whole
  capacitance at 1 GHz, the split at 31.6 GHz). At code +12 at tt, TRP
  holds 42.1 fF at the node and 8.3 fF behind 879 ohm, and TRN 41.3 fF and
  4.5 fF behind 1012 ohm, against the 40 fF decap of the netlist. The deck
  has 278 transistors.
- The ramp runs only through a window about each side's expected trips,
  joined by a jump of a whole number of clock periods, so that the sampled
  levels, and with them the trips, fall on the grid of the ±80 mV ramp.
  The expected trip is twice the difference of the trim DAC's open-circuit
  outputs (1.90 to 2.14 times it at the three corners). Each window holds
  the expected trip with a margin of 10% and 3 mV, 8 decisions on the slow
  ramp before it and 4 after it. Every slicer has decided the same way
  since the start when its window begins. A trip found with fewer decisions
  about it sends the ramp over the whole ±80 mV span, which reads every trip
  as the previous deck did.

The run lasts 47 clock periods at tt, 51 at ss and 45 at ff instead of 82.
The first window starts at the first decision read, while `clk_buf` is still
settling, so its trips come 3 to 8 periods earlier than on the ±80 mV ramp.
That moved the sampled ramp levels of those trips by up to 0.4 µV. The
insertion delay of `clk_buf` is still read after 20 periods.

The resistance and capacitance of the netlist alone (9 kohm and 40 fF) were
tried first, as the offset bench uses them. The trim levels at the sampling
instants then differed from the real DACs by 0.19 mV, and the trips moved by
0.29 mV to 0.36 mV at tt. The whole capacitance at the node left 0.17 mV.

## 4. Checks

The trips of the fit on the full deck (the previous ramp deck with KLU), on
the Thevenin form over the ±80 mV ramp, and on the Thevenin form with the
windows were the same at every corner, to within the 0.4 µV of the first
window. The trips fall on a grid of 1.98 mV, so the resolution of a trip is
1.98 mV, that of a trim step 0.04 mV (data) and 0.17 mV (error), and that of
the memory 0.5 mV. A finer comparison fits the clock-to-output delay of the
three to four decisions on each side of a trip to the regeneration law
t = a − τ ln|v − v_trip|, each decision taken from the slicer output that
fell first. The following table gives the largest change of such a trip
between the full deck and the new deck at each corner.

| Corner | τ (ps) | Largest change of a trip (mV) | Slicer |
|---|---|---|---|
| tt | 3.3 | 0.022 | data at code −12, falling ramp |
| ss | 4.7 | 0.011 | data at code +12, falling ramp |
| ff | 2.4 | 0.041 | data at code +12, falling ramp |

Every trip moved toward zero, by at most 2% of the grid. In this finer
reading the data trim step at ff moved by −0.003 mV and the memory by
−0.003 mV. Two decisions or more from a trip, the clock-to-output delays
agreed within 0.03 ps.

The model bench at tt, ss and ff printed the fitted figures of the previous
commit, the trips within 0.4 µV. With the trained codes held, the new slicer
fit alone moved the inner eyes by at most 0.3 µV. At ss with doubled wire
loads the training ended with the even phase's h2 code at 0 instead of 1,
and the timing margin read 0.8177 UI instead of 0.8242 UI. Training again
with the previous front-end fit and the new slicer fit gave 1, and with the
new front-end fit and the previous slicer fit 0, so the code follows the
front end's AC run, which KLU moved by up to 1.6e-4 of the summer's
response at ss.

The CPU seconds of the ramp deck at each corner are listed in the following
table (runs by hand on this machine beside other runs).

| Deck | tt | ss | ff |
|---|---|---|---|
| Full deck, ±80 mV | 503 | 503 | 486 |
| Thevenin form, ±80 mV | 130 to 149 | 122 | 106 |
| Thevenin form, windows | 62 to 69 | 65 to 66 | 60 to 79 |
| Trim DAC operating point and AC runs | 1.9 to 2.4 | 2.5 | 5.2 to 7.3 |

The whole fit, read as `fit_cpu_s` in runs of the model bench with
`signoff sim`, took 77.8 s at tt (106.3 s in a second run beside more
load), 109.2 s at ss, 97.0 s at ff and 126.5 s at ss with doubled wire
loads, against 569.2 s, 663.5 s, 645.8 s and 519 s on the previous commit.

## 5. Failures on the way

- With one DAC for each driven output (eight DACs), the operating point at ff
  failed in gmin stepping and took 37 CPU seconds in source stepping. Four
  DACs converge in dynamic gmin stepping. The deck now runs two AC analyses
  on the four DACs, driving TRP, then TRN, and takes the levels from the
  operating point that `.option keepopinfo` keeps.
- With the last point of the ramp's PWL source written at the end of the
  run to 9 digits, ngspice stopped with "Timestep too small" at the end of
  the run. The last point now lies a period past the end.
- `ac lin 2` between two frequencies returned one point. The AC run takes
  10 points a decade from 10 MHz to 100 GHz.

## 6. Runs

The comparisons are runs by hand of the ramp deck through `model/slicer.py`
with the trim outputs and the slicer outputs QP and QN written out, in
`build/fit/full-*` (full deck), `build/fit/thev3-tt`, `build/fit/thev-ss`,
`build/fit/thev-ff` (Thevenin form, ±80 mV) and `build/fit/win3-*`
(Thevenin form, windows). The model bench runs are `build/signoff/fit-1`
(tt), `fit-2` (ss), `fit-3` (ff) and `fit-5` (ss with doubled wire loads),
and the retraining runs `build/fit/retrain-a` and `build/fit/retrain-b`.

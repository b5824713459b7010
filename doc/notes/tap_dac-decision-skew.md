# tap_dac settling with the sel_mux output

## What failed

Driven by the present `sel_mux` (D from Y, DB from YB, forced through FP, with
the `tap_dac` as its only load), the h2 step settles to 95% in 29.9 ps at tt,
33.6 ps at ss and 26.0 ps at ff, against 25 ps. The step overshoots by up to
17% at ff when Y rises.

## Cause

YB is an inverter after Y and lags it by 7.8 ps at tt, and Y has a 10 ps 20 to
80% edge. When Y rises, the switch fed from D starts to turn off 7.8 ps before
the switch fed from DB starts to turn on. The keepers limit the dip of the
switches' common source but can't remove the wait for YB.

## Fix

Not fixed in `tap_dac`. Y and YB must reach the DAC within about 2 ps of one
another, for example both from complementary nodes of the output hold latch,
and the `tap_dac` D input is 1.3 fF. Until then the h2 loop carries the
measured settling above, 9 ps over its budget at ss.

## Runs

Scratch copy of `benches/blocks/summer_dac.sp` with `sel_mux` driving D and DB
at tt, ss and ff.

# slicer: error trim bent upward, and past code 32 no trip at all

## 1. Failure

The logic places h1 on the data slicers from the difference of two error
slicer level codes times GAIN_K, so the error trim must be linear over the
codes that the level uses (0 to about 48) and its step must keep one ratio to
the data step. On the lane's own bias (`rx_bias` at 25 uA of IREF) the built
slicer with its trim pair of 6 fins on a 6-fin tail gave these error trips at
tt, bisected on a static input with a real `trim_dac` on NB_ERR (scratch
bench of `slicer_trim.sp`'s form, run by hand on the cells of commit 5379f22).

| Code | Trim DAC output (mV) | Trip (mV) | Trip per code (mV) |
|---|---|---|---|
| 1 | 3.63 | 3.96 | 3.96 |
| 16 | 58.04 | 65.58 | 4.10 |
| 24 | 87.00 | 105.32 | 4.39 |
| 32 | 115.91 | 164.19 | 5.13 |
| 40 | 144.73 | none within 400 mV | |

The slicer no longer tripped at code 40, where the trained level sits at tt,
and the step grew by 30% from code 1 to code 32. The error DAC drew 54.5 uA
(38.2 uW) against its 30 uW, because NB_ERR ran each of its trim DAC's
mirror fins at 4.3 times NB_DAC's density.

## 2. Cause

The trip is the input at which the input pair's current difference matches
the trim pair's. The trim pair on its 6-fin tail could steer more current
than the input pair on its 4-fin tail, and the input pair compressed first,
so the trip grew faster than the trim and ran away once the trim pair's
difference exceeded the input pair's whole tail. The error DAC's larger step
came from a hotter mirror, whose gain against the data DAC's moved with the
corner (the fitted ratio of the steps was 2.43, 2.09 and 2.88 at tt, ss and
ff).

## 3. Fix

The trim pair became a replica of the input pair, 8 fins on a 4-fin tail, so
both pairs compress alike and the trip follows the trim. The error slicer
took its own DAC cell, `trim_dac_err`, which is `trim_dac` with 2.5 times
its load resistance, on a bias line at NB_DAC's density. The error step
is then 2.5 data steps by a resistor ratio, and the `rx_bias` branch that
made NB_ERR hotter went. The variants below were run at tt on scratch
netlists with the lane's bias, each with the fins of trim pair and trim tail.

| Variant | Error trip at code 1 / 16 / 32 / 40 / 48 (mV) | Data step (mV) |
|---|---|---|
| built, 6 on 6 | 3.96 / 65.58 / 164.19 / none / none | 1.61 |
| 8 on 4, former error DAC | 3.72 / 58.87 / 119.50 / 151.41 / 184.97 | 1.50 |
| 8 on 3 | 3.11 / 47.53 / 87.38 / 102.05 / 112.30 | 1.24 |
| 6 on 4 | 3.14 / 49.60 / 99.02 / 123.82 / 148.62 | 1.26 |
| 4 on 4 | 2.40 / 37.80 / 74.05 / 91.53 / 108.44 | 0.97 |

The variants ran with the former error DAC on the former NB_ERR. The replica
pair with loads of 9 and 22.5 kohm on the new NB_ERR gave an error trip per
code within 4.8% of its step at code 1 up to code 48 at tt, ss and ff. The
final cells carry 9.4 and 23.5 kohm, which put the data step at tt back near
1.5 mV at the slicer input (1.42 mV with 9 kohm in
`tools/slicer_sensitivity.py`). The following
table gives the trips of both kinds on the final cells
(`benches/blocks/slicer_trim.sp` on `rx_bias`, through `python3
benches/crossed.py --corners tt,ss,ff --benches slicer_trim`).

| Corner | Data step at ±1 / ±2 (mV) | Error step at ±1 (mV) | Error trip at 16 / 32 / 40 / 48 (mV) | Error slope, codes 32 to 40 (mV) |
|---|---|---|---|---|
| tt | 1.567 / 1.536 | 3.966 | 63.40 / 128.82 / 163.44 / 200.05 | 4.33 |
| ss | 1.772 / 1.772 | 4.471 | 71.42 / 143.16 / 179.40 / 215.61 | 4.53 |
| ff | 1.450 / 1.384 | 3.571 | 56.59 / 115.10 / 146.26 / 179.75 | 3.89 |

Against a straight line through the step at code ±1, the error trip lies
within 3.0% up to code 40 and within 5.1% at code 48 at every corner. The
logic forms h1 from two level codes a few codes apart about the level, near
code 33 at tt, so GAIN_K is the error trip's slope there over the data step
at the few codes that the data slicers use: 2.82, 2.56 and 2.81 at tt, ss
and ff. GAIN_K resets to their mean, 175 (2.734), which leaves h1 within 6%
at every corner at a 0.50 V input common mode. The error DAC draws what a
data DAC draws (section 9.2 of the datasheet). The data trip at code 63
fell from 108.7 to 94.1 mV at tt, because the replica pair at the data
DAC's higher common mode compresses its last codes. That covers three
sigma of slicer offset and h1 (64 mV).

## 4. Runs

The variants ran on a scratch bisection bench (one real trim DAC, slicer,
SR latch and load for each code, on `rx_bias`) at tt, ss and ff, on scratch
netlists before the change was made in the schematics, in
`/work/runs/s22/trip`. The final cells ran through `python3
benches/crossed.py --corners tt,ss,ff --benches slicer_trim --folder
/work/runs/s22/trim_final2`, and `tools/slicer_sensitivity.py` ran at each
corner. The lane, offset, model and logic benches of the sign-off run of
commit 47b2b78 ran on these cells.

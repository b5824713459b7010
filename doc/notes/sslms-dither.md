# sslms: data trims and h2 dithered after adaptation

## 1. Failure

In the logic bench at tt, the case `adaptation` failed on the RTL of commit 0b46778. The lane locked and reached TRACK 3.8 µs after reset release, but its codes never held within 2 LSB of their final values. The adaptation time therefore came out at 59.68 µs of a 60.05 µs run, against 50 µs and a hold of 10 µs before the end. The codes over the second half of that run are listed in the following table.

| Code | Span over the second half | Final code |
|---|---|---|
| trim_ea, trim_oa | 2 to 8 | 5 |
| trim_eb, trim_ob | −6 to 0 | −3 |
| trim_ee, trim_oe | 38 to 42 | 41, 40 |
| h2_e | −2 to 3 | 2 |
| h2_o | −2 to 3 | 0 |

## 2. Cause

Each loop stepped its code by one whole LSB after every vote of 32 events. Near the converged value the samples about a level spread over several error trim steps, so a vote is little better than a coin toss and the code walks at random, held only weakly towards the median. The width of that walk grows with the step, and one code LSB was the smallest step the loops had.

The data trims carry h1·K = (L11 − L10)·K/2, rounded from the two integer levels. Each step of either level moved them by about one code (K/2 is 1.06), and the two levels wander independently, so the data trims spanned 6 codes while each level spanned 4.

## 3. Fix

Each of L11, L10 and h2 of each phase is now an integrator with four bits below its code LSB. A vote steps the integrator by 2^n/16 LSB, and the pins carry the integrator rounded to the nearest code. The data trims take h1·K from the integrators and round it once. The step is coarse in ADAPT, so that the loops still converge in about 3 µs of PRBS-7, and fine in TRACK, where the codes must hold still. The sign convention and the events of every loop are unchanged.

The step fields replace LEVEL_STEP and H2_STEP in register 0x08. They are listed in the following table.

| Field | Bits | Reset | Step at reset |
|---|---|---|---|
| LEVEL_STEP_ADAPT | 2:0 | 4 | 1 error trim LSB |
| H2_STEP_ADAPT | 6:4 | 4 | 1 h2 LSB |
| LEVEL_STEP_TRACK | 10:8 | 0 | 1/16 error trim LSB |
| H2_STEP_TRACK | 14:12 | 0 | 1/16 h2 LSB |

The level registers 0x38 to 0x3B now read the level integrators in sixteenths of an error trim LSB. The integrators, the wider h1 product and the calibration change below raise `rx_ctrl` from 7116 to 8133 cells (1040 to 1183 µm²), and the netlist still passes `check -assert -mapped`.

## 4. Result

With the reset values the lane reached TRACK 3.5 µs after reset release, and every code held within 2 LSB of its final value from 2.78 µs on. The codes over the second half of the run are listed in the following table.

| Code | Span over the second half | Final code |
|---|---|---|
| trim_ea, trim_oa | 6 | 6 |
| trim_eb, trim_ob | −2 | −2 |
| trim_ee, trim_oe | 43 to 44 | 43 |
| h2_e, h2_o | 0 to 1 | 1 |

The data thresholds sit at +7.1 and −6.4 mV about the idle level for an h1 of 6.32 mV, and h2 ends at 1 for the model's 0.31 LSB. A TRACK step of 1/8 LSB (0x08 written with 0x1144) gave the same adaptation time, with the data trims spanning 2 codes. In the model bench at tt the adaptation time is 3.80 µs of a 57 µs run, with an eye height of 252.4 mV and a timing margin of 0.817 UI.

With the h2 update inverted by `tests/faults/sslms_h2_inverted.patch`, h2 ran to +31 in the even phase and −31 in the odd phase, and the case `adaptation` failed while the other twelve cases passed.

## 5. Changes made with the fix

Three smaller faults found by the same bench were fixed at the same time. The bench figures before and after are listed in the following table.

| Case | Before | After |
|---|---|---|
| `idle_calibrates`, `summer_offset_60mv` and `trips_40mv_apart`, mean residual of the 18 slicers (steps) | −0.51 | +0.12 |
| `prbs_busy`, CAL_BUSY after cause 3 | 0 | 1 |
| `timeout_track`, words from the constant line to cause 6 | 1024 | 1029 |

A slicer search now counts both codes of the pair about the trip and keeps the nearer one. The extra step of 17 words in each of the two slicer stages lengthens CAL from about 510 to 545 words. CAL_DONE, CAL_BUSY and CAL_SATURATED hold through a retry, so CAL_BUSY still reads 1 when the CAL time-out ends a retry. The TRACK time-out counts from the word in which the lock drops instead of on the free-running 16-word tick, which had let it expire up to 15 words early. The lock drops a few words after the line goes constant, so before the fix the lane failed before 1024 words without lock had passed. The cases `prbs_busy` and `timeout_track` now check CAL_BUSY and the exact window of the TRACK time-out.

## 6. Runs

The figures come from the runs in the following table, each at tt with seed 1.

| Run | RTL | Command |
|---|---|---|
| `base-tt` | commit 0b46778 | `python3 benches/logic.py` in a copy of the work tree |
| `final-tt` | this change | `python3 benches/logic.py` |
| `model-tt` | this change | `python3 benches/model.py` |
| `s4t1` | this change | case `adaptation` alone, 0x08 written with 0x1144 |
| `fault-tt` | this change with `tests/faults/sslms_h2_inverted.patch` | `python3 benches/logic.py` in a copy of the work tree |

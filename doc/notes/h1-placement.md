# lane: placed h1 against the h1 on the lane's waveforms

## 1. Failure

In the sign-off runs of commits 47b2b78 and 0cfa713 the lane bench read h1
on its own summer output at 6.16 mV in the even phase and 7.56 mV in the
odd phase at ff, where the trained thresholds place 8.97 mV in both. The
even phase missed by 2.19 data steps against the two allowed, and at every
corner the even phase read 1.2 to 1.7 mV below the odd phase. At 16 Gb/s
(`lane16`) the even phase missed by 2.80 steps, 12.18 mV against 16.34 mV.

## 2. Cause of the split between the phases

The measurement made the split. h1 was half the difference of the mean
sample after a 1 and after a 0 over the quiet window of 128 bits, so each
phase saw 64 of the 127 positions of the PRBS-7. Over those positions the
later cursors do not average out, and they enter the two phases with
opposite signs. Cursor 11 enters with a gain of −0.157 in the even phase
and +0.157 in the odd phase. With both phases alike, a 168 mV main cursor,
h1 = 7.44 mV and a tail of 6 to 0.8 mV on cursors 3 to 10, the mean reads
6.70 mV even and 7.89 mV odd.

## 3. Fix

Each phase's cursors are now fitted by least squares on the sent bits
(`fit_cursors` in `measure/eye.py`), with one precursor, the main cursor
and twelve post-cursors, over every settled sample of the run, 191 a
phase. On the case above both phases read 7.44 mV within 0.1 mV
(`tests/test_lane.py`). The lane prints each phase's fitted h1, h2, main
cursor, precursor and tail, the same fit on the model's samples, and the
h1 that the logic's data levels read (`level_h1`).

The lane benches of the sign-off run of `.ci/run` on a clean clone of
commit c7a5f98, at tt, ss, ff and ss with `wload = 2` at 14 Gb/s and
`lane16` at tt, gave the following figures (schematic netlists, mV). The
lanes of commit 9364b89, run by hand on the same codes before the level h1
was printed, gave the same fitted and placed h1.

| Run | Fitted h1, even / odd | Placed h1 | Miss (steps), even / odd | Level h1, even / odd | Model fitted h1, even / odd |
|---|---|---|---|---|---|
| tt, 14 Gb/s | 6.66 / 6.35 | 7.44 | 0.52 / 0.73 | 8.02 / 6.75 | 7.50 / 7.43 |
| ss, 14 Gb/s | 13.79 / 13.80 | 15.99 | 1.24 / 1.23 | 15.53 / 15.28 | 16.55 / 16.46 |
| ff, 14 Gb/s | 7.00 / 6.96 | 8.97 | 1.53 / 1.56 | 7.45 / 7.23 | 7.80 / 7.75 |
| ss, `wload = 2` | 14.07 / 14.09 | 15.99 | 1.08 / 1.07 | 15.62 / 15.50 | 16.95 / 16.87 |
| tt, 16 Gb/s | 13.08 / 13.07 | 16.34 | 2.19 / 2.20 | 15.05 / 14.97 | 14.70 / 14.61 |

The phases now agree within 0.21 data steps at every corner and rate, so
the split was the measurement's and nothing on the transistors (CK180
spacing, the select's timing or the layout of the phases) needs changing.

## 4. Remaining miss at 16 Gb/s

At 16 Gb/s both phases miss by 2.2 steps, 3.26 mV. Two parts make it up.
The logic forms h1 from the data levels level_11 and level_10, which
sign-sign LMS settles at the medians of a one's samples after a one and
after a zero. On the lane's own samples those medians give 15.05 / 14.97 mV, 2.0
mV above the fitted h1, because the residual ISI of the slow tail (16 to 17
mV summed over cursors 3 to 12) and the 5.5 mV precursor spreads each group
unevenly about its mean. The model's fitted h1 on the same codes lies 1.6
mV above the transistors', and the training on the model places 16.34 mV.
At 14 Gb/s the same two parts stay within 1.6 steps.

A fix would adapt h1 from the levels of a current zero as well and take
the mean of both pairs, since sign-sign LMS on either pair alone carries
the skew of that pair's groups. It was not built, and the miss stands in
`signoff/pending` as `h1_placement`.

## 5. Attempts through the CTLE's tail

The slow tail that skews the medians comes from the CTLE's low zero, so
the three degeneration settings of `doc/notes/ctle-setting-attempts.md`
were run through `lane16` at tt as the recorded attempts at the miss
(`python3 benches/lane16.py` by hand on the schematic, in the copies of
that note, folders `/work/runs/ctle/l16_1` to `l16_3`). Each trained its
own codes on the model refitted at 16 Gb/s. The figures are given in the
following table, beside the present setting's from the sign-off run of
commit 86c070a.

| Setting | Errors / bits | Inner eye (mV) | h1 fitted, even / odd (mV) | h1 placed (mV) | Level h1, even / odd (mV) | Miss, even / odd (data steps) |
|---|---|---|---|---|---|---|
| 470 Ω, 220 fF (present) | 0 / 416 | 232.7 | 13.08 / 13.07 | 16.34 | 15.05 / 14.97 | 2.19 / 2.20 |
| 1. 235 Ω, 660 fF | 0 / 416 | 303.9 | 24.18 / 24.12 | 26.74 | 24.64 / 24.02 | 1.72 / 1.76 |
| 2. 282 Ω, 440 fF | 0 / 416 | 290.9 | 20.86 / 20.91 | 23.77 | 23.03 / 21.43 | 1.96 / 1.92 |
| 3. 470 Ω, 440 fF | 0 / 416 | 277.3 | 13.30 / 13.35 | 16.34 | 14.62 / 14.44 | 2.05 / 2.02 |

Settings 1 and 2 place h1 within two data steps at 16 Gb/s, and setting 3,
which keeps the present DC gain, misses by 2.05 steps. The placement lies
2.6, 2.9 and 3.0 mV above the fitted h1 against 3.3 mV for the present
setting, so the miss falls as the slow tail shrinks. Setting 1 misses the placement at ff at 14 Gb/s
by 2.07 steps (odd phase), so none of the three is adopted with the CTLE
as it stands, and the row stays in `signoff/pending`.

# trim_dac: attempts at the data trim range

## 1. Failure

Each data slicer must reach 63 steps of 1.5 mV, 95 mV, at trim code 63
(`data_trim_range`). On the cells of commit 47b2b78 the data trip at code 63
is 94.1, 107.0 and 83.2 mV at tt, ss and ff, with a step at code ±1 of
1.567, 1.772 and 1.450 mV (schematic, `benches/blocks/slicer_trim.sp`
through `python3 benches/crossed.py --corners tt,ss,ff --benches
slicer_trim`, run by hand, section 9.2 of the datasheet). The datasheet
holds the data step at tt to 1.5 mV within 10%, so the step at ±1 may rise
to 1.65 mV at most. Scaling the whole DAC cannot close the miss, because ff
lacks 14% at code 63 while the step at tt has only 5% of room left.

## 2. Cause

The data DAC itself is linear. Its output difference at code 63 is 100.1,
112.9 and 90.1 mV at tt, ss and ff, 62.8, 62.2 and 62.8 times its step at
code 1 (DC operating point of `trim_dac` on `rx_bias`, schematic). The trip
per millivolt of DAC output is 0.99 at code ±1 and 0.94 from code 16 to code
63 at tt, and 1.01 and 0.93 at ff. The slicer's trim gain therefore falls
between code 2 and code 16 and then holds, and the trips at codes 16, 32 and
48 lie within 0.7% of a straight line to the trip at code 63. The last codes
are not compressed more than the middle ones. The step at ±1 is instead 5%
(tt) and 10% (ff) above the mean step to code 63, and the shortfall at ff
comes mostly from the DAC step. That step is the cells' current times the
9.4 kΩ loads, the current follows IREF, and the step follows rfac, 0.85 at
ff. The following table gives the built cells on the reduced bench of
section 5.

| Corner | TRP and TRN at code 0 (V) | Step at ±1 / ±2 (mV) | Trip at 16 / 32 / 48 (mV) | Trip at 63 (mV) | Step at ±1 over mean step |
|---|---|---|---|---|---|
| tt | 0.649 | 1.572 / 1.538 | 24.11 / 48.12 / 72.02 | 94.35 | 1.050 |
| ff | 0.690 | 1.455 / 1.392 | 21.32 / 42.51 / 63.62 | 83.45 | 1.099 |

## 3. Attempts

Every attempt changes the data DAC `trim_dac` alone. The slicer,
`trim_dac_err` and `rx_bias` are those of commit 47b2b78, so the error
slicer keeps its trips (error step 3.966, 4.471 and 3.571 mV and error trip
at code 63 of 266.6, 279.1 and 246.2 mV at tt, ss and ff in the full bench
of attempt 3, within 0.2 mV of the built cells).

1. A common-mode load. R2 and R3 (9.4 kΩ) return to a node LOADTOP,
   which a 7 kΩ R4 feeds from VDD. The DAC's total current does not change
   with the code, so R4 lowers TRP and TRN by 74 mV at tt without changing
   the step at the DAC output.
2. A supply-referenced cell current on top of attempt 1. RREF (150 kΩ)
   from PMIR to VSS adds (VDD − Vsg − I·RP1)/RREF to N1's 5 µA in the p
   mirror, and that current rises at ff (higher VDD, lower Vsg) and falls
   at ss, against rfac. R2 and R3 went to 6.9 kΩ for the step and R4 to
   4.9 kΩ to hold TRP and TRN near 0.58 V at tt. A variant, 2b, took TRP and
   TRN down to 0.52 V at tt (R4 9 kΩ, R2 and R3 6.6 kΩ).
3. The supply-referenced current made stronger. RREF is 100 kΩ, R2 and R3
   are 6.1 kΩ and R4 is 4.3 kΩ. Variant 3b takes R4 to 8 kΩ, which puts TRP
   and TRN near 0.52 V at tt as in variant 2b.

The figures of each attempt on the reduced bench are given in the following
table (reduced bench of section 5, run by hand on the schematic).

| Attempt | Corner | TRP and TRN at code 0 (V) | Step at ±1 / ±2 (mV) | Trip at 16 / 32 / 48 (mV) | Trip at 63 (mV) | Step at ±1 over mean step | DAC power (µW) |
|---|---|---|---|---|---|---|---|
| 1 | tt | 0.575 | 1.631 / 1.616 | 25.60 / 51.24 / 77.06 | 101.61 | 1.011 | 14.6 |
| 1 | ss | 0.524 | 1.787 / 1.802 | 28.90 / 57.67 / 86.44 | 113.43 | 0.993 | 13.8 |
| 1 | ff | 0.623 | 1.514 / 1.470 | 22.90 / 45.85 / 68.97 | 91.04 | 1.047 | 16.1 |
| 2 | tt | 0.579 | 1.650 / 1.626 | 25.63 / 51.32 / 77.18 | 101.75 | 1.022 | 20.2 |
| 2 | ss | 0.533 | 1.729 / 1.733 | 27.71 / 55.30 / 82.86 | 108.68 | 1.002 | 18.2 |
| 2 | ff | 0.619 | 1.631 / 1.577 | 24.46 / 48.96 / 73.72 | 97.39 | 1.055 | 23.7 |
| 2b | tt | 0.522 | 1.572 / 1.548 | 24.52 / 49.01 / 73.56 | 96.75 | 1.024 | 20.2 |
| 2b | ss | 0.472 | 1.592 / 1.597 | 25.71 / 51.30 / 76.65 | 100.11 | 1.002 | 18.1 |
| 2b | ff | 0.566 | 1.572 / 1.519 | 23.78 / 47.63 / 71.71 | 94.74 | 1.046 | 23.6 |
| 3 | tt | 0.582 | 1.631 / 1.597 | 25.15 / 50.32 / 75.63 | 99.68 | 1.031 | 22.5 |
| 3 | ss | 0.538 | 1.670 / 1.675 | 26.79 / 53.45 / 80.07 | 104.99 | 1.002 | 20.0 |
| 3 | ff | 0.620 | 1.631 / 1.572 | 24.40 / 48.82 / 73.51 | 97.10 | 1.058 | 26.9 |
| 3b | tt | 0.523 | 1.611 / 1.597 | 25.17 / 50.32 / 75.54 | 99.35 | 1.022 | 22.5 |
| 3b | ss | 0.476 | 1.611 / 1.621 | 26.08 / 52.02 / 77.72 | 101.48 | 1.000 | 19.9 |
| 3b | ff | 0.563 | 1.631 / 1.587 | 24.81 / 49.70 / 74.85 | 98.94 | 1.039 | 26.8 |

Attempt 1 was not enough. With the trim pair's gates 74 mV lower, the trip
per millivolt of DAC output rose from 0.94 to 1.03 at tt and from 0.93 to
1.02 at ff at code 63, and by only 5% at code ±1, so the trim straightened.
The DAC step still followed rfac, and ff stopped at 91.0 mV with the step at
tt at 1.631 mV.

Attempt 2 reached 95 mV at every corner, but its step at ±1 at tt was 1.650
mV, on the limit of 1.65 mV. RREF raised the DAC output at code 63 at ff
from 0.90 to 0.955 of that at tt and lowered ss from 1.13 to 1.08 of it.
Variant 2b lowered TRP and TRN by a further 57 mV on smaller loads. At tt
the trim gain did not move (1.04 at ±1 and 1.03 at code 63 per millivolt of
DAC output), and at ff it rose from 1.03 to 1.05 at code 63, so ff reached
94.7 mV on a step of 1.572 mV at tt. Its trip at code 63 at ff is 60.3 steps
at tt, against 59.0 for attempt 2, and the lower common mode went on into
variant 3b.

Attempt 3 meets 95 mV at every corner with the step at ±1 within its
tolerance, with RREF's ratios at 0.970 (ff) and 1.067 (ss). Its margin is
thin, about 2% at code 63 at ff and 1.5% on the step at tt. Variant 3b, on
the lower common mode, holds the step at tt at 1.611 mV and reaches 98.9 mV
at ff, 4% above 95 mV, with ss at 101.5 mV. It is the best of the runs.

## 4. Attempt 3 and variant 3b on the full bench

The full bench gives the figures in the following table for the built cells
(section 9.2 of the datasheet, commit 47b2b78), attempt 3 and variant 3b
(schematic, `benches/blocks/slicer_trim.sp` through `python3
benches/crossed.py --corners tt,ss,ff --benches slicer_trim`, run by hand on
the scratch copies of section 5). The step at ±1 must lie within 1.35 to
1.65 mV at tt and the trip at code 63, the smaller of its two signs, must
reach 95 mV. The departure is the largest of the trips at codes 16, 32, 40
and 48 from the straight line to the trip at code 63. The ratio is the error
slope from code 32 to code 40 over the data step at ±2.

| Corner | Cells | Step at ±1 / ±2 (mV) | Trip at 16 / 32 (mV) | Trip at 63 (mV) | Departure | DAC power (µW) | Slicer power (µW) | Ratio |
|---|---|---|---|---|---|---|---|---|
| tt | built | 1.567 / 1.536 | 24.1 / 48.0 | 94.07 | | 14.7 | 25.4 | 2.82 |
| tt | 3 | 1.626 / 1.597 | 25.12 / 50.26 | 99.54 | −0.6% | 22.5 | 24.8 | 2.71 |
| tt | 3b | 1.616 / 1.594 | 25.16 / 50.30 | 99.30 | −0.3% | 22.5 | 24.3 | 2.72 |
| ss | built | 1.772 / 1.772 | 27.7 / 55.1 | 107.00 | | 13.9 | 22.7 | 2.56 |
| ss | 3 | 1.665 / 1.672 | 26.79 / 53.44 | 104.93 | +0.5% | 20.0 | 22.2 | 2.71 |
| ss | 3b | 1.606 / 1.619 | 26.07 / 52.03 | 101.48 | +1.2% | 19.9 | 21.7 | 2.80 |
| ff | built | 1.450 / 1.384 | 21.3 / 42.4 | 83.21 | | 16.2 | 29.6 | 2.81 |
| ff | 3 | 1.626 / 1.570 | 24.37 / 48.76 | 96.98 | −1.1% | 26.9 | 28.9 | 2.48 |
| ff | 3b | 1.631 / 1.589 | 24.80 / 49.67 | 98.89 | −1.3% | 26.8 | 28.3 | 2.45 |

Attempt 3 and variant 3b meet 95 mV at every corner with the step at tt
within its tolerance. Variant 3b has the wider margin, 4.1% at code 63 at ff
and 2.1% on the step at tt, and its smallest trip at code 63, 98.9 mV at ff,
is the best figure of the runs. The error slicer's figures did not change
(error step 3.966, 4.471 and 3.571 mV and error trip at code 63 of 266.6,
279.1 and 246.2 mV at tt, ss and ff).

The slicer's offset at tt for 10 mV on every device falls from 23.4 mV rms
on the built cells to 22.6 mV rms on attempt 3 and 22.0 mV rms on variant
3b. With the trim pair's gates lower, the trim pair counts 10.05 and 10.18
mV per 10 mV (9.36 on the built cells) and the latch n pair 7.37 and 6.14 mV
(9.29), and the input pair counts 10.00 mV in all three (root sum of squares
of the input, trim and latch n pairs, one device drawn at a time at data
code 0 on the reduced bench, schematic).

Both carry costs of their own. The DAC step moves by 1.35% for 10 mV of VDD
at tt, against 0.64% for the built DAC (DC operating points at 0.70 and 0.71
V). The p mirror and the n mirror run at 8.0, 7.5 and 9.1 µA at tt, ss and
ff, where the built DAC runs them at 5.2 to 5.4 µA, and the cells carry
their currents in proportion, so every degeneration drops about 0.16 V at
tt. NP0 keeps 0.20 V of drain voltage at ss, and on variant 3b TRP falls to
0.43 V at code 63 at ss. The data DAC draws 27 µW at ff against its 30 µW.
The ratio of the error slope to the data step becomes 2.71, 2.71 and 2.48 at
tt, ss and ff on attempt 3 and 2.72, 2.80 and 2.45 on variant 3b. GAIN_K
(175, 2.734) would then need their mean, which places h1 within 6% on
attempt 3 and within 8% on variant 3b at every corner, against 6% now. The
offset bench and `tools/slicer_sensitivity.py` read each trim DAC's loads as
resistors from VDD to TRP and TRN and stop on LOADTOP, so
`benches/offset.py` must learn the common-mode load before either can run on
these cells.

## 5. Runs

Every figure here was run by hand on the schematic, on scratch copies of
`/work/main` at commit c2d920f (`git -C /work/main rev-parse --short HEAD`),
whose cells are those of 47b2b78, with each attempt's change to
`cells/trim_dac.sch`. The reduced bench, `benches/blocks/slicer_fast.sp` in
each copy, is `slicer_trim.sp` without the error slicer and without the
delay and power runs, with 14 bisection steps in place of 15 at codes 0, ±1,
±2, 16, 32, 48 and ±63, run through the copy's `benches/crossed.py`. At code
63 it reads 0.28 mV (tt) and 0.24 mV (ff) above the full bench on the built
cells, and within 0.005 mV at ±1 and ±2. The folders are listed in the
following table.

| Folder under /work/runs/trim | Cells | Runs |
|---|---|---|
| copy0 | built | reduced bench at tt and ff (`fast`) |
| copy1 | attempt 1 | reduced bench at tt and ff (`fast`) and ss (`fast_ss`) |
| copy2 | attempt 2 | reduced bench at tt (`fast`), ss (`fast_ss`) and ff (`fast_ff`) |
| copy3 | variant 2b | reduced bench at tt (`fast`), ss (`fast_ss`) and ff (`fast_ff`) |
| copy4 | attempt 3 | reduced bench at each corner (`fast_tt`, `fast_ss`, `fast_ff`), full bench at tt and ff (`crossed`) and ss (`crossed_ss`) |
| copy5 | variant 3b | reduced bench at tt and ff (`fast`) and ss (`fast_ss`), full bench at every corner (`crossed`) |
| sens | built, attempt 3 and variant 3b | trip at data code 0 with 10 mV of `delvtrand` on N2, N3, N5, N6, N7 and N8 in turn, at tt (`base`, `a3`, `a3b`) |
| dcx | built and every attempt | DC operating points of the data DAC on `rx_bias` at codes 0, 1 and 63, and at VDD + 10 mV for the built cells, attempt 3 and variant 3b |

A full bench on the built cells at tt was stopped after its first code to
free its place and gave no figures. The reduced bench on the built cells
printed no DAC output level, so `crossed.py` marked those runs failed. Their
trips in the logs are complete and are the ones quoted in section 2. The
runs of attempt 1 at tt and ff read the DAC output after the first clock
edge, and that level is not used. The built cells were not run on the
reduced bench at ss. Attempts 1 and 2 and variant 2b were not run on the
full bench. The first device runs stopped on a relative include path and the
first reduced run of variant 3b found no `crossed.py` in its copy. Neither
gave figures, and both were run again. The offset bench,
`tools/slicer_sensitivity.py`, the model fit and the lane were not run on
any attempt, and the error DAC, the slicer and the lane's netlists were not
changed.

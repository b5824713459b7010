# ctle: degeneration settings tried on the transistor lane

## 1. Design choice

The CTLE's source degeneration sets both its DC gain and its zero, so Rs and
Cs are chosen on the model for the widest inner eye at ss, the corner where
the eye height row is set (datasheet section 6.5). That scan put the widest
eye at less degeneration than the present 470 Ω and 220 fF, with up to
2.8 dB more DC gain. The larger gain raises h1, the error slicer's level and
the offset at the summer output, and a setting from the scan is only taken
once the transistor lane has run on it. Three settings from the scan were
therefore put into the schematic and run through the CTLE bench at ss and ff
and the transistor lane at ss, and the widest of them through the lane at ff
as well. Rs and Cs are drawn values, before `rfac` and `cfac`.

## 2. Settings

The three settings are listed in the following table. The model's inner
eye, DC gain and peaking at ss come from `make ctle-choice` (model, run by
hand on the cells of commit 64f0239, datasheet section 6.5).

| Attempt | Rs (Ω) | Cs (fF) | 1 + gm Rs/2 | Zero (GHz) | Model DC gain at ss (dB) | Model peaking at ss (dB) | Model inner eye at ss (mV) |
|---|---|---|---|---|---|---|---|
| present | 470 | 220 | 4.7 | 1.54 | −5.10 | 7.93 | 248.7 |
| 1 | 235 | 660 | 2.8 | 1.03 | −2.26 | 6.61 | 313.5 |
| 2 | 282 | 440 | 3.2 | 1.28 | −2.99 | 7.00 | 301.6 |
| 3 | 470 | 440 | 4.7 | 0.77 | −5.10 | 9.21 | 290.6 |

Attempt 1 is the widest eye of the scan. Attempt 2 gives up 12 mV of that
eye for 0.7 dB less DC gain, and attempt 3 keeps the present DC gain and
only doubles Cs. Each attempt changes only the values of R3 and C1 in
`cells/ctle.sch` that differ from the present setting, with the comments
beside them.

## 3. CTLE bench

The peaking at 7 GHz over DC on the CTLE bench (`benches/ctle.sp`) is listed
in the following table against the 6 dB of `ctle_peaking` (schematic, runs by
hand through `benches/crossed.py --corners ss,ff --benches ctle`, and the
present setting's peaking from the sign-off run of commit eb43f69). The
present setting's DC gain is that of attempt 3, because Cs carries no DC
current.

| Setting | Peaking at ss (dB) | Peaking at ff (dB) | DC gain at ss (dB) | DC gain at ff (dB) | Output common mode at ss (V) |
|---|---|---|---|---|---|
| present | 7.96 | 8.28 |  |  |  |
| 1 | 6.64 | 7.50 | −2.26 | −2.46 | 0.518 |
| 2 | 7.03 | 7.66 | −2.99 | −3.42 | 0.518 |
| 3 | 9.24 | 10.77 | −5.10 | −6.31 | 0.518 |

Every attempt meets the row at both corners. Attempt 1 keeps the least
margin, 0.64 dB at ss. Its bench figures equal the 6.64 dB at ss and
7.50 dB at ff that `make ctle-choice` gave. The output common mode does not
depend on Rs and Cs, because no DC current flows through them.

## 4. Lane at ss

Each attempt's lane ran at ss through `benches/lane.py`, which fits the
model at the corner, trains `rx_ctrl` on it and then runs the transistor
lane on the trained codes. At ss it skips the energy parts that count every
block, which run at tt only. The figures are listed in the following table
against the locked limits and the present setting. The attempts' figures
come from the schematic and the model, run by hand on the schematic, and the
present setting's from the sign-off run of commit c7a5f98 (datasheet
sections 5 and 6.4).

| Figure | Limit | Present | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|---|
| PRBS-7 bit errors / bits compared | 0 errors, ≥ 250 bits | 0 / 416 | 0 / 416 | 0 / 416 | 0 / 416 |
| Inner eye about the trained thresholds (mV) | ≥ 40 | 242.9 | 307.7 | 293.3 | 281.9 |
| Inner eye, even / odd phase (mV) |  | 242.9 / 243.6 | 307.7 / 308.6 | 299.0 / 293.3 | 286.7 / 281.9 |
| Eye opening, thresholds aside (mV) |  | 245.0 | 313.9 | 301.8 | 287.5 |
| Eye loss with the neighbour on (%) | ≤ 25 | 0.31 | −0.37 | 0.49 | −0.50 |
| Die rail ripple with the neighbour on (mVpp) | ≥ 20 | 25.1 | 25.1 | 25.2 | 25.0 |
| Model inner eye on the same codes (mV) |  | 241.1 | 302.5 | 289.9 | 277.7 |
| Model against transistors (%) | ≤ 20 | 0.76 | 1.69 | 1.15 | 1.50 |
| Adaptation time from reset, model (µs) | ≤ 50 | 4.83 | 3.15 | 4.24 | 3.37 |
| Timing margin at 1e-12, model estimate (UI) | ≥ 0.25 | 0.822 | 0.821 | 0.842 | 0.775 |
| CK0 to sampling instant (UI) | ≤ 0.05 | 0.042 | 0.043 | 0.043 | 0.043 |
| Main cursor, even / odd phase (mV) |  | 138.2 / 138.0 | 172.9 / 172.8 | 163.9 / 163.7 | 162.3 / 162.3 |
| h1 fitted, even / odd phase (mV) |  | 13.79 / 13.80 | 26.38 / 26.35 | 21.68 / 21.67 | 15.42 / 15.51 |
| h1 placed by the trained thresholds, even / odd phase (mV) |  | 15.99 / 15.99 | 26.65 / 28.42 | 21.32 / 21.32 | 17.77 / 15.99 |
| h1 miss, even / odd phase (data steps) | ≤ 2 | 1.24 / 1.23 | 0.15 / 1.17 | 0.20 / 0.20 | 1.32 / 0.27 |
| Level h1, even / odd phase (mV) |  | 15.53 / 15.28 | 27.54 / 26.77 | 23.76 / 21.91 | 16.31 / 16.33 |
| Precursor, even / odd phase (mV) |  | 4.97 / 4.89 | 7.30 / 7.24 | 6.65 / 6.60 | 6.11 / 6.05 |
| Tail, cursors 3 to 12, even / odd phase (mV) |  | 16.6 / 17.4 | 1.5 / 2.3 | 9.1 / 10.0 | −4.9 / −4.3 |
| Codes TRIM_EA / EB / EE |  | 11 / −7 / 27 | 17 / −13 / 31 | 14 / −10 / 31 | 12 / −8 / 31 |
| Codes TRIM_OA / OB / OE |  | 11 / −7 / 27 | 18 / −14 / 31 | 14 / −10 / 30 | 11 / −7 / 32 |
| Codes H2_E / H2_O, OS_E / OS_O |  | 0 / 0, −1 / −1 | −1 / −1, −1 / −1 | −1 / −1, −1 / −1 | −6 / −5, −1 / −1 |
| Board supply energy (pJ/bit) |  | 0.294 | 0.296 | 0.295 | 0.295 |
| Bench CPU, model run and transistor lane (s) |  | 1152 | 1702 | 1730 | 1714 |

Every attempt passes every lane row at ss, and so do the model's adaptation
time and timing margin. Attempt 1 widens the transistor eye by 64.8 mV
(27%), attempt 2 by 50.4 mV and attempt 3 by 39.0 mV. The model follows the
transistors within 1.7% in all three. The slow tail of 16 to 17 mV, which
neither tap removes at the present setting, falls to 1.5 to 2.3 mV with
attempt 1 and turns slightly negative with attempt 3, while the precursor
grows from 4.9 to 7.3 mV. With attempt 1 the fitted h1 nearly doubles to
26.4 mV, and the data trims move to 17 or 18 and −13 or −14 of their 63
codes, against 11 and −7 at the present setting. The trained error trims end at 30 to 32
in every attempt, against 27. The lane carries no mismatch, so the summer
offset codes stay at −1 and the offset that the larger gain brings is not
seen here.

The bench CPU rose to about 1700 s against 1152 s in the sign-off run. The
three lanes ran side by side with other runs on a shared host, so that rise
is not a property of the settings.

## 5. Lane at ff, attempt 1

Attempt 1, the widest eye at ss, was then run through the same lane at ff.
Its figures are listed in the following table against the limits and the
present setting. The attempt's figures come from the schematic and the
model, run by hand on the schematic, and the present setting's from the
sign-off run of commit c7a5f98 (datasheet sections 5 and 6.4).

| Figure | Limit | Present | Attempt 1 |
|---|---|---|---|
| PRBS-7 bit errors / bits compared | 0 errors, ≥ 250 bits | 0 / 400 | 0 / 400 |
| Inner eye about the trained thresholds (mV) | ≥ 40 | 203.8 | 299.2 |
| Inner eye, even / odd phase (mV) |  | 203.8 / 206.0 | 303.5 / 299.2 |
| Eye loss with the neighbour on (%) | ≤ 25 | −0.19 | 0.41 |
| Die rail ripple with the neighbour on (mVpp) | ≥ 20 | 26.5 | 26.6 |
| Model inner eye on the same codes (mV) |  | 209.8 | 303.5 |
| Model against transistors (%) | ≤ 20 | 2.95 | 1.44 |
| Adaptation time from reset, model (µs) | ≤ 50 | 3.44 | 5.12 |
| Timing margin at 1e-12, model estimate (UI) | ≥ 0.25 | 0.819 | 0.845 |
| CK0 to sampling instant (UI) | ≤ 0.05 | 0.029 | 0.029 |
| Main cursor, even / odd phase (mV) |  | 118.8 / 118.7 | 161.6 / 160.8 |
| h1 fitted, even / odd phase (mV) |  | 7.00 / 6.96 | 10.96 / 11.44 |
| h1 placed by the trained thresholds, even / odd phase (mV) |  | 8.97 / 8.97 | 12.81 / 14.09 |
| h1 miss, even / odd phase (data steps) | ≤ 2 | 1.53 / 1.56 | 1.44 / 2.07 |
| h1 split between the phases (data steps) |  | 0.03 | 0.37 |
| Codes TRIM_EA / EB / EE |  | 9 / −5 / 34 | 12 / −8 / 46 |
| Codes TRIM_OA / OB / OE |  | 9 / −5 / 34 | 11 / −11 / 45 |
| Codes H2_E / H2_O, OS_E / OS_O |  | 3 / 3, −1 / −1 | −1 / −1, −1 / 0 |
| Board supply energy (pJ/bit) |  | 0.350 | 0.351 |
| Bench CPU, model run and transistor lane (s) |  | 1311 | 1750 |

Attempt 1 passes every locked lane row at ff as well and widens the eye by
95 mV. The odd phase's h1 placement misses the fitted h1 by 2.07 data steps,
past the 2 steps that `h1_placement` in `signoff/pending` holds, where the
present setting misses by 1.56. The trained error trims end at 45 and 46 of
63 codes at ff, against 34.

## 6. Outcome

No attempt has been adopted, and `cells/ctle.sch` keeps 470 Ω and 220 fF.
The lane at ss no longer stands in the way of any of them, but not every
row that the larger DC gain can break had run on them when the lanes ended.
The offset bench (`residual_offset`) had to measure the residual after
calibration with the larger offset at the summer output, and the lane must
run at tt. At ff the
data trim reaches only 83.2 mV at code 63 (`data_trim_range` in
`signoff/pending`), and the error trims of attempt 1 already end at 46.

Attempt 1 is the candidate. It gives the widest eye on the transistors as on
the model, and its h1 of 26 to 28 mV leaves the data trims at a quarter of
their range at ss. It also passes every locked lane row at ff, but its odd
phase misses the h1 placement there by 2.07 data steps. Its peaking margin
at ss is the smallest of the three, at 0.64 dB. Attempt 2 keeps 1.03 dB of
that margin and a smaller h1, for 14 mV less eye. Attempt 3 keeps the present DC gain, which leaves the offset at
the summer output as it is and raises h1 by only 1.7 mV, and it gives 39 mV
more eye at ss than the present setting. It is the setting to take if the
offset bench rejects the other two.

The offset bench then ran on attempt 1 at tt, ss and ff (`python3
benches/offset.py` with `LANE_CORNER` set, by hand on the schematic in the
copy of attempt 1, 615 to 672 CPU s each). Every one of the 30 seeds
calibrated, and the worst residual was 4.06, 3.50 and 3.07 mV at tt, ss and
ff against the 10 mV limit (2.77, 2.76 and 2.94 mV for the present setting
in the sign-off run of commit eb43f69). The larger DC gain shows in the
summer offset codes no more than in the present setting. The final code of
a summer offset DAC stood at its full scale of ±31 in one seed at tt and in
four seeds at ff, and reached 25 at ss, where the present setting's run of
commit 86c070a ends at full scale in one seed at tt and five at ff, and the
slicer trims carry the rest in both. Attempt 2 in the same bench left 3.51
and 4.52 mV at tt and ff, with full scale in one and four seeds.

Attempt 2 then ran the lane at ff (`/work/runs/ctle/lane2ff`, by hand on
the schematic). It made no error in 400 bits with a 270.3 mV eye, 0.12%
eye loss with the neighbour on, 26.6 mVpp of rail ripple, 1.03% between
model and transistors, 3.58 µs of adaptation and 0.822 UI of timing margin,
and it placed h1 within 1.86 and 1.73 data steps. With its 16 Gb/s
placement of 1.96 and 1.92 steps (`doc/notes/h1-placement.md`, section 5)
it meets every figure that was run on it, but it is not the widest setting
of the scan, and the lane at tt at 14 Gb/s, the offset bench at ss and the
studies outside CI have not run on it. The
CTLE bench at tt gave 7.58 dB of peaking for attempt 1. The fault
`ctle_cs_decade_low` applied to attempt 1 (Cs at 66 fF) gave 1.17, 1.33 and
0.79 dB at tt, ss and ff, so it would still fail the peaking row.

## 7. Runs

Every run was made by hand on the schematic, in copies of the cells of
commit 2dd5f2c (the analog cells of commit c2d920f), each with its own
change to `cells/ctle.sch`. The copies were netlisted and synthesised with
`make netlists synth`. Each lane ran single-threaded as
`LANE_CORNER=ss BENCH_DIR=/work/runs/ctle/laneN python3 benches/lane.py`.
The runs are listed in the following table.

| Attempt | Change to `cells/ctle.sch` | Copy | CTLE bench, ss and ff | Lane at ss |
|---|---|---|---|---|
| 1 | R3 `'470*rfac'` to `'235*rfac'`, C1 `'220f*cfac'` to `'660f*cfac'` | `/work/runs/ctle/copy1` | `/work/runs/ctle/ctle1` | `/work/runs/ctle/lane1`, log `lane1.out` |
| 2 | R3 `'470*rfac'` to `'282*rfac'`, C1 `'220f*cfac'` to `'440f*cfac'` | `/work/runs/ctle/copy2` | `/work/runs/ctle/ctle2` | `/work/runs/ctle/lane2`, log `lane2.out` |
| 3 | C1 `'220f*cfac'` to `'440f*cfac'` | `/work/runs/ctle/copy3` | `/work/runs/ctle/ctle3` | `/work/runs/ctle/lane3`, log `lane3.out` |

The lane of attempt 1 at ff ran in the same copy as
`LANE_CORNER=ff BENCH_DIR=/work/runs/ctle/lane1ff python3 benches/lane.py`,
with its log in `lane1ff.out`. The offset bench on attempt 1 ran in
`/work/runs/ctle/off_tt`, `off_ss` and `off_ff`, and the CTLE bench at tt and
the fault's copy in `/work/runs/ctle/ctle1tt` and `ctleF`. No run failed.
The lane at tt and lane16 were not run on any attempt, the offset bench was
not run on attempts 2 and 3, and the lane at ff was not run on attempts 2
and 3.

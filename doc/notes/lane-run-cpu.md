# Lane: CPU of the transistor run

## 1. Where the time went

The lane deck is one transient of about 39 ns at a 2 ps step limit with
Gear's rule. Almost all of its CPU goes into loading the BSIM-CMG devices at
each Newton iteration, so its cost follows its time points and the
iterations at each. At tt the deck of commit ea2e376 took 25808 time points,
about 660 a nanosecond, where the step limit alone gives 500. Two things held
the step below its limit.

- The 1:2 stage ran in `d_cosim` behind bridges, and beside XSPICE devices
  ngspice lowers `trtol` to 1.
- Every corner of a pulse or PWL source is a breakpoint, and after each one
  ngspice restarts the step at a tenth of the last one and doubles it back
  (0.2, 0.4, 0.8 and 1.6 ps). Both legs of the bench clock turn a corner
  twice in every UI, at the same instants, and the bit pattern about once.

The following table gives the first 3 ns of the tt lane with one change at a
time (scratch copies of the tt deck, with KLU). The CPU times were taken on a
shared machine and vary with its load by about 10%.

| Deck | Time points | Newton iterations | CPU (s) |
|---|---|---|---|
| 1:2 stage in `d_cosim`, pulse and PWL sources | 1978 | 6089 | 232 |
| No XSPICE device | 1850 | 5754 | 203 |
| No XSPICE device, bit pattern as a B source | 1770 | 5558 | 192 |
| No XSPICE device, clock and bit pattern as B sources | 1513 | 4915 | 152 |

## 2. Changes

The lane deck holds no XSPICE device. It saves CK1G75, DOUT and EOUT, and
after the run `run_deser` takes each of them at vdd/2, as the bridges did, and
replays the levels through the synthesised `rx_deser2` in Icarus
(`benches/deser2_replay.sv`). RSTN is low from 2.505 ns to 2.695 ns, where
the reset pulse of the old deck crossed vdd/2. The words are read as before,
a quarter period after each rising edge of the word clock. Nothing in the
lane loaded the bridges or read the words, so the lane itself is unchanged.

The bench clock and the bit pattern are B sources (`clock_card` and
`pattern_card` in `benches/lane.py`), which set no breakpoints. At every time
point they give the values of the pulse and PWL sources that they replace,
within 1 µV in an ngspice run (`tests/test_lane.py`). A B source's `pwl()`
carries its last segment on past its last point (a test deck read 89 V
0.88 ns after the end of a 20 ps edge from -1 V to 1 V), so the pattern gets
a flat segment after its last point.

The run keeps its length. The word that holds the neighbour window's last
bit was read 35.7 UI (tt), 36.4 UI (ss) and 35.4 UI (ff) after that bit's
sampling instant in the runs of ea2e376, so a run 36 UI long behind the
window would save 1% of the deck with 0.65 UI to spare at ss and an unknown
margin at ss with doubled wire loads; the 40 UI were kept.

## 3. ff

Earlier, `.option xtrtol=7` beside the XSPICE devices stopped at ff after
3.1 ns on a small time step. Without XSPICE devices the first 6 ns at ff
ran through (3013 time points, scratch deck), and so did the whole run of
the bench at ff.

## 4. Accuracy

Without breakpoints the run steps at 2 ps nearly everywhere, and the summer
outputs at the sampling instants move. The following table compares the
odd-phase summer output at the 17 CK180 edges from 7 ns to 9.4 ns at tt with
the old deck and with a run at a 1 ps limit (no XSPICE device, pulse and PWL
sources). The even phase moved less in every case.

| Deck, 2 ps limit | Against the old deck, mean / worst (mV) | Against 1 ps, mean / worst (mV) |
|---|---|---|
| 1:2 stage in `d_cosim`, pulse and PWL sources | | -0.52 / 1.24 |
| No XSPICE device | -0.06 / 0.22 | -0.59 / 1.38 |
| No XSPICE device, bit pattern as a B source | -0.17 / 0.40 | -0.69 / 1.51 |
| No XSPICE device, clock and bit pattern as B sources | -0.31 / 0.78 | -0.83 / 1.74 |

A negative mean is a sample nearer zero. The 2 ps limit itself puts up to
1.2 mV on a single sample of the old deck against the 1 ps run. The inner
eye is twice the smallest margin, so it moves by twice the change of its
worst sample, and the eye of the whole run came 1.1 mV lower at tt and
0.7 mV lower at ff than the old deck's.

## 5. Result

The following table gives the figures of the bench before (commit ea2e376,
with KLU at tt and without it at ff) and after, on the same codes and
sampling instant. The runs after ended 36 UI behind the neighbour's window;
the 4 UI that the bench keeps beyond that come after every window, so they
move no figure of the table and add about 1% of time points.

| Figure | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| Bit errors / bits compared | 0 / 400 | 0 / 400 | 0 / 400 | 0 / 400 |
| Inner eye (mV) | 250.168 | 249.070 | 205.422 | 204.771 |
| Eye loss with the neighbour on (%) | -0.075 | -0.064 | 0.043 | 0.092 |
| Die rail ripple (mVpp) | 25.480 | 25.468 | 26.174 | 26.212 |
| Energy (pJ/bit) | 0.31262 | 0.31276 | 0.34089 | 0.34214 |
| Model against transistors (%) | 2.687 | 3.140 | 0.838 | 1.159 |
| CK0 to sampling instant (UI) | 0.0214 | 0.0218 | 0.0201 | 0.0215 |
| CK180 to sampling instant (UI) | 0.0213 | 0.0222 | 0.0179 | 0.0193 |
| CK180 after CK0 (UI) | 0.99937 | 0.99938 | 0.99969 | 0.99967 |
| Pad common-mode step (mV) | 0.004 | 0.008 | 0.005 | 0.022 |

The following table gives the lane deck at tt before and after, both run at
the same time on the same machine, so that they met the same load.

| Lane deck at tt | Time points | Newton iterations | CPU (s) |
|---|---|---|---|
| Commit ea2e376 with KLU | 25808 | 92948 | 3154 |
| This deck | 19484 | 74369 | 2255 |

At ff the deck took 19484 time points and 76112 iterations, against 25948
time points before.

# Decision path: second-tap loop past two UI at ss, and one formula for it

## 1. Failure

`benches/blocks/mux_hold.py` runs `mux_hold.sp` with each data slicer's trim
code searched at the corner for a threshold nearest ±32 mV, a real `tap_dac`
on the DAC drive of each phase, and a stress run in which the selected
slicer sees 3 mV of overdrive right after the opposite decision. It adds the
worst h2 settling of `summer_dac.sp` at the same corner and wire load, and
holds the sum against two UI, 142.9 ps.

On the cells of commit ff3c230 the DAC was driven by Y, the mux output that
also feeds the demux, and by YB, an inverter after Y. At ss with
`wload = 2` the 3 mV decision left the slicer 56.4 ps after the clock, Y was
valid 111.6 ps after its sample and YB 125.6 ps, and with 39.2 ps of h2
settling the loop took 150.8 ps on Y and 164.8 ps on YB. At `wload = 1` it
took 138.1 ps on Y and 151.1 ps on YB, and at `wload = 3` 166.5 and
181.5 ps. Every decision was right.

## 2. Cause

Four delays add up. The timeline of the 3 mV decision at ss with
`wload = 2`, from a scratch copy of that run with the internal nodes
written out, is given in the following table.

| Event | Time after the sample (ps) |
|---|---|
| Slicer output falls | 56.4 |
| SR latch output A falls, one stage after its complement rises | 71.4 |
| Mux node rises through a two-high p stack into 24 fins of gates | 92.1 |
| Y falls from the hold latch, which opened at the CK fall (71.5 ps) | 111.6 |
| YB rises from a 4/3-fin inverter into 30 fins of DAC input | 125.6 |
| DAC switch gate GP falls through the 3-fin pull-down | 159.8 |

The DAC's switch drivers made the rising gate fast and the falling one slow
on purpose, so that one switch stays on through a step. Their 3-fin
pull-down made the falling gate the last event of the loop, 34 ps after YB,
and `summer_dac.sp` timed its 39.2 ps from D with D and DB switching
together, so the YB lag came on top.

## 3. Attempts

Three changes were run. The figures of the following table come from
`mux_hold.sp` at ss with `wload = 2`. The DAC output figure is the last time
before the next even sample that the DAC's differential output on the
bench's own summer load (214 Ω to a fixed common mode and 3.5 fF a leg)
lies more than 5% of its full swing from its level at that sample, worst of
the even samples 4 to 13. This load is lighter than the summer's, so that
figure is lower than the sum with `summer_dac.sp`.

| Attempt | DAC inputs valid, worst (ps) | DAC output settled on the bench load (ps) | Loop with `summer_dac.sp` (ps) | Adopted |
|---|---|---|---|---|
| Before (commit ff3c230) | 125.6 | 140.6 | 164.8 | |
| 1. Parallel clocked stages for Y and YB, 20/14 fins | 134.4 | not run | 173.6 | no |
| 2. Complementary hold stages from A and its complement | 115.1 to 128.1 | 138.9 to 142.6 | not run | no |
| 3. DAC mux unheld, its select latched while CK is low | 106.3 | 128.5 | 132.3 | yes |

1. YB from a clocked stage of its own, beside Y's, from an inverted copy of
   the mux node, both stages 20/14 fins (run on the cells of commit
   faa8cef). The larger stages loaded the mux node, which the AOI22 drives,
   so the data reached them later, and YB came at 134.4 ps.
2. H and HB for the DAC from two hold stages fed by two AOI22 gates, one on
   A and B and one on their complements from the SR latch, with Y left to
   the demux. Eight sizings were run, with and without a cross-coupled pair
   between H and HB and a 30 fF capacitor on the DAC's common source. The
   AOI22 and the hold stage together took 33 to 40 ps after A, and the SR
   latch gives each complement one stage after the other, so the later of
   H and HB came at 115.1 to 128.1 ps. Each rising output came first,
   which turns off the DAC's old switch before the new one turns on. The
   common source then fell by up to 0.14 V, and its recovery left a tail of
   about 6% on the output.
3. The adopted design of section 4.

## 4. Fix

`sel_mux` now has two outputs. Y keeps its hold latch and feeds the demux
and the other phase's select, so the capture timing of the demux stays as
it was. H and HB drive the second-tap DAC straight from two AOI22 gates,
with no hold stage. H is formed from the complements AB and BB, and HB from
A and B, so each DAC input falls one SR-latch stage before the other rises.
The falling input turns on the new switch first, so the DAC's drivers need
no slow pull-down and were made 12/8 fins with static 24/16-fin sign
devices. Driven by two inverters at once instead, the same DAC settled in
47 to 50 ps at ss with up to 13% overshoot.

The DAC mux has a select latch of its own that is transparent while its
clock is low. It takes the other phase's held decision at the CK fall, so
the DAC inputs change after the next same-phase sample only when A or B
change, that is, only after a data slicer of that sample has resolved. Y's
select latch is transparent while the clock is high, and the other phase's
Y that it takes changes 7.2 ps after the next same-phase sample at ff and
28.3 ps after it at ss with `wload = 2`, while that sample's slicers take
29.5 and 57.8 ps to resolve a 3 mV input. Through that latch the DAC would
therefore switch while those slicers regenerate. The price is that a new
select reaches the DAC 20 to 37 ps after the CK fall, which is the worst
case at every corner but ss with `wload = 3`. Until then the DAC may pass the other
candidate, so H and HB are timed by their last crossing before the next
sample. The SR latch's complement side went from 2 to 4 fins and its
set side from 6 to 8 fins, so that AB falls within a stage of A rising.
Without the DAC's 30 fins on Y, Y moved sooner after the CK fall and left
the demux 1.0 ps of hold at the pins at ss with `wload = 1`. Y's stage went
from 14/10 to 10/7 fins and the clock inverter that times its fall stayed
at 5/4 fins, which gives 4.0 ps.

`summer_dac.sp` now drives D and DB from an SR latch and a `sel_mux` as in
the lane, and times each step from the later of D and DB.

## 5. Results

The loop at every condition run is given in the following table
(schematic, `python3 benches/blocks/mux_hold.py ss:1 ss:2 ss:3 tt:1 tt:2
ff:1 ff:2 --jobs 7 --folder /work/runs/s21/mh_final`, on the cells of
commit fc1db94, with ff at `wload = 1` from `--folder /work/runs/s21/mh_final_ff`,
where the operating point failed under KLU and the run was repeated on the
sparse solver). Every decision was right, the stress overdrive was 3 mV at
every condition, and every overdrive was within 20% of its aim.

| Figure | ss, 1 | ss, 2 | ss, 3 | tt, 1 | tt, 2 | ff, 1 | ff, 2 |
|---|---|---|---|---|---|---|---|
| Slicer clock to output at 3 mV (ps) | 48.6 | 57.8 | 69.7 | 34.4 | 39.5 | 26.2 | 29.5 |
| H or HB valid, worst case (ps) | 105.0 | 106.3 | 116.8 | 96.0 | 96.4 | 91.2 | 91.4 |
| Worst h2 settling, `summer_dac.sp` (ps) | 25.5 | 26.0 | 27.2 | 26.7 | 29.1 | 25.3 | 26.9 |
| Loop, against 142.9 ps | 130.5 | 132.3 | 144.1 | 122.8 | 125.5 | 116.5 | 118.3 |
| DAC output settled on the bench load (ps) | 127.4 | 128.5 | 132.9 | 128.0 | 128.6 | 121.0 | 122.0 |
| Y valid, 3 mV case (ps) | 106.8 | 116.7 | 129.1 | 85.1 | 85.7 | 82.2 | 82.2 |
| Demux capture setup / hold at the pins (ps) | 55.1 / 4.0 | 52.8 / 6.2 | 45.9 / 13.1 | 39.6 / 23.7 | 39.7 / 23.7 | 30.4 / 35.4 | 30.4 / 35.4 |

The loop closes inside two UI at tt, ss and ff with `wload` 1 and 2. At ss
with `wload = 3` it misses by 1.2 ps on the sum, while the DAC output on the
bench load settles 10 ps inside two UI. At tt and ff the worst case is a new
select, which waits for the CK fall. The demux's hold margin at the pins is
smallest at ss with `wload = 1`.

## 6. One formula, with the slicer's window

The loop was judged three ways: `mux_hold.py` added the DAC input valid and
the h2 settling, `crossed.py` added a fixed 15 ps of aperture and skew to
them, and the plan budgeted 15 ps. Both benches now call one function,
`loop()` in `benches/blocks/mux_hold.py`: the later of H and HB over every
case of `mux_hold.sp` (both polarities at about 60 mV and the 3 mV decisions
right after an opposite one), plus the worst h2 settling to 95% of
`summer_dac.sp` at the same corner and wire load, plus the lead of the
slicer's window over its clock crossing, against 142.9 ps.

The window comes from `model/aperture.py`, the same fit that the model makes
at each corner. Three slicers on the lane's clock buffer see an input that
steps from +a to −b one picosecond later each cycle, with b / (a + b) at 5%,
50% and 95%, and the step time at which each decision flips is the point of
the window that holds that share of the weight. The feedback must have
settled where the next sample's window begins, so the loop counts the lead
of the 5% point over the clock's crossing at VDD/2. The window starts 1.5 to
3.5 ps after the crossing at every condition, so the lead is negative, and
it is 6 to 15 ps wide. The plan's 15 ps of aperture and skew is not added:
the next sample's clock is the same clock edge, one period later, so there
is no skew between them, and the window is measured.

The slicer changed with this step. Its trim pair became a replica of its
input pair (`slicer-error-trim-linearity.md`), which drew 2 fewer tail fins
and slowed the 3 mV decision at ss with `wload = 2` from 57.8 to 61.7 ps.
The loop on the final cells is given in the following table (schematic,
`python3 benches/blocks/mux_hold.py ss:1 ss:2 ss:3 tt:1 tt:2 ff:1 ff:2
--jobs 5 --folder /work/runs/s22/mux_final`). Every decision was right and
every overdrive was within 20% of its aim.

| Figure | ss, 1 | ss, 2 | ss, 3 | tt, 1 | tt, 2 | ff, 1 | ff, 2 |
|---|---|---|---|---|---|---|---|
| Slicer clock to output at 3 mV (ps) | 53.1 | 62.6 | 73.7 | 37.7 | 43.0 | 29.0 | 32.5 |
| H or HB valid, worst case (ps) | 105.0 | 107.9 | 119.6 | 95.9 | 96.3 | 91.1 | 91.3 |
| Worst h2 settling, `summer_dac.sp` (ps) | 25.5 | 26.0 | 27.2 | 26.7 | 29.1 | 25.3 | 26.9 |
| Window lead over the clock crossing (ps) | −2.5 | −2.5 | −3.5 | −2.5 | −2.5 | −1.5 | −1.5 |
| Window width, 5% to 95% (ps) | 11.0 | 13.0 | 15.0 | 8.0 | 9.0 | 6.0 | 7.0 |
| Loop, against 142.9 ps | 128.0 | 131.4 | 143.3 | 120.1 | 122.9 | 114.9 | 116.7 |
| DAC output settled on the bench load (ps) | 125.6 | 128.3 | 134.6 | 129.6 | 128.4 | 120.4 | 122.0 |

The loop closes inside two UI at tt, ss and ff with `wload` 1 and 2, with
11.4 ps to spare at ss with `wload = 2`. At ss with `wload = 3` it misses by
0.5 ps. The window is read on a 1 ps grid, so each of its points is known
to ±0.5 ps.

## 7. Runs

The figures of sections 1 and 2 come from `python3
benches/blocks/mux_hold.py ss:2 --folder /work/runs/s21/base` on the cells of
commit ff3c230 and a scratch copy of its deck in `/work/runs/s21/mh1`.
Attempt 1 ran in `/work/runs/mh_new_ssw2`, attempt 2 in
`/work/runs/s21/proto` (runs p1 to p8), and the sizings of attempt 3 in the
same folder (runs s2 to v6). The two-inverter drive of section 4 ran in
`/work/runs/s21/sd2_ss_2`. Runs p1 to p8 and the final cells carry every
source and drain junction and every wire capacitor.

## 8. The loop on the lane's summer node

The bench load of sections 3 to 6, 214 Ω to a fixed common mode and 3.5 fF
a leg, is lighter than the summer node of the lane, and on it the DAC output
settled later than the sum of section 6 (129.6 ps against 120.1 ps at tt with
`wload = 1`). Both benches now place each phase's tap DAC on a summer node
as `spice/rx_phase.spice` does. The node carries the summer, the h2 DAC, the
two offset DACs at code 0 and three slicers with their trim DACs and SR
latches, with the pads and the CTLE at rest and every bias from `rx_bias`.
Every wire load comes from the cells themselves, so it follows `cfac` and
the condition's `wload` as in the lane. In `mux_hold.sp` the node slicers
run on copies of CK0 and CK180 from inverters of their own, so that the
decision path keeps its load. `summer_dac.sp` adds two steps to each code,
in which the select changes while CK is high and the DAC's select latch
passes it at the CK fall, so H and HB switch together.

`loop()` now takes the later of two figures and adds the window's lead.
The first is the DAC output settled on the summer node, worst of both
phases, at code 31. It is the last time before the next same-phase sample
that the output lies more than 5% of its swing from its level at that
sample. The second is the later of H and HB over every case plus the worst
h2 settling to 95% of `summer_dac.sp`, over the data steps and the select
changes at codes 31 and 10. The loop at each condition is given in the
following table (mux_hold by hand on the schematic, 2026-12-23, conditions
tt:1 tt:2 ss:1 ss:2 ff:1 ff:2, on the cells of commit b5bd219), with the
figures of section 6 on the former load beside it. Every decision was right,
and every overdrive was within 20% of its aim.

| Figure | ss, 1 | ss, 2 | tt, 1 | tt, 2 | ff, 1 | ff, 2 |
|---|---|---|---|---|---|---|
| H or HB valid, worst case (ps) | 105.0 | 107.9 | 95.9 | 96.3 | 91.0 | 91.3 |
| h2 settling to 95%, worst step on the summer node (ps) | 42.9 | 45.2 | 35.0 | 37.4 | 31.2 | 32.8 |
| Worst step, code | select down, 10 | select down, 10 | select down, 31 | data up, 31 | select down, 31 | select down, 31 |
| H or HB valid plus h2 settling (ps) | 147.9 | 153.1 | 130.9 | 133.7 | 122.2 | 124.1 |
| DAC output settled on the summer node, even / odd (ps) | 129.9 / 130.0 | 132.8 / 133.7 | 135.1 / 133.9 | 133.1 / 132.4 | 125.1 / 125.1 | 128.7 / 128.6 |
| Window lead over the clock crossing (ps) | −2.5 | −2.5 | −1.5 | −2.5 | −1.5 | −1.5 |
| Loop, against 142.9 ps (ps) | 145.4 | 150.6 | 133.6 | 131.2 | 123.6 | 127.2 |
| Slack (ps) | −2.6 | −7.7 | 9.2 | 11.7 | 19.3 | 15.7 |
| Deciding term | sum | sum | DAC output | sum | DAC output | DAC output |
| Loop on the former load (ps) | 128.0 | 131.4 | 120.1 | 122.9 | 114.9 | 116.7 |
| DAC output settled on the former load (ps) | 125.6 | 128.3 | 129.6 | 128.4 | 120.4 | 122.0 |
| h2 settling on the former load (ps) | 25.5 | 26.0 | 26.7 | 29.1 | 25.3 | 26.9 |

The loop misses two UI at ss, by 2.6 ps with `wload = 1` and by 7.7 ps with
`wload = 2`, and the sum decides both. H and HB come within 0.1 ps of their
times on the former load, so the miss comes from the h2 settling, which
grew from 25.5 and 26.0 ps to 42.9 and 45.2 ps. At tt and ff the loop
closes with 9.2 to 19.3 ps to spare. ss with `wload = 3` was not run on the
summer node.

The slowest steps are those in which both switch gates of the DAC pass
mid-rail at once. These are the select changes, where H and HB switch
together, and the data step up, where H falls slowly and overlaps the rise
of HB. In the code-10 select change down at ss with `wload = 1` the DAC's
common source fell from 0.355 V to 0.213 V, and the output overshot its
level by 4.8 mV and came within 5% of its 35.4 mV step only as the common
source recovered (scratch copy of that run with its nodes written out). In
the three slow steps at ss with `wload = 1`, data up, select up and select
down, the overshoot is 2.9 to 5.5 mV at both codes, so it is 8 to 14% of
the code-10 step and 3 to 5% of the code-31 step. The data steps alone
settle in 40.5 and 43.8 ps at ss, which would still miss two UI, by 0.1 and
6.4 ps.

The DAC output on the summer node is measured at code 31 only, and it meets
two UI at every condition. Where it decides, it lies 2.9 to 4.6 ps past the
sum. In the run at tt with `wload = 1`, even samples 4 and 7 are select
changes up, whose output settles 134.2 and 134.8 ps after the sample, about
40 ps after H and HB. There HB passes VDD/2 about 2 ps before H, the two
cross at 0.38 V and the output overshoots by 15% of its swing. In the select
change up of `summer_dac.sp` H passes VDD/2 about 5 ps before HB, they cross
at 0.24 V and the overshoot is 8.6% (scratch copies of both runs with their
nodes written out). At sample 6 the data slicer that the old select still
passes resolves first, so the DAC switches, and the select turns it back at
the CK fall. That output settles 133.5 ps after the sample. The sum can
therefore fall short of the DAC output on the node, which is why the loop
takes the later of the two.

No fix was made on this measurement. The miss at ss stands in
`signoff/pending` as `h2_loop`, with the cause above: the common source of
the DAC falls while both switch gates lie near mid-rail, so a drive that
crosses H and HB nearer the rail, or a DAC whose common source holds its
level through the crossing, is the place to work.

`benches/crossed.py` takes its `h2_settling` and `h2_loop` budgets from the
same functions. The worst h2 settling is past its 25 ps budget at every
condition, by 17.9, 20.2, 10.0, 12.4, 6.2 and 7.8 ps in the order of the
table. The data steps alone are past it at every condition too, at 30.4 to
43.8 ps, and the select changes add at most 2.4 ps (ss, `wload = 1`). On
the former load the budget was already missed by 0.3 to 4.1 ps. The
crossed bench's `mux_hold` and `summer_dac` runs at tt (`python3
benches/crossed.py --corners tt --benches mux_hold,summer_dac --jobs 1
--folder /work/runs/mh_node/crossed`) gave `h2_settling` 35.0 ps, a miss by
10.0 ps, and `h2_loop` 133.6 ps, as the driver.

The runs lie in `/work/runs/mh_node`, tt with `wload = 1` in `tt1` and the
other conditions in `six`, and the scratch copies with their nodes written
out in `scratch`. The CPU time of each condition, for every ngspice run of
the driver, is given in the following table.

| Condition | ss, 1 | ss, 2 | tt, 1 | tt, 2 | ff, 1 | ff, 2 | crossed, tt |
|---|---|---|---|---|---|---|---|
| CPU time (s) | 849 | 841 | 951 | 804 | 795 | 811 | 798 |

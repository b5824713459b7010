# Decision path: second-tap loop past two UI at ss

## 1. Failure

`benches/blocks/mux_hold.py` runs `mux_hold.sp` with each data slicer's trim
code searched at the corner for a threshold nearest ±32 mV, a real `tap_dac`
on Y and YB of each phase, and a stress run in which the selected slicer sees
3 mV of overdrive right after the opposite decision. It adds the worst h2
settling of `summer_dac.sp` at the same corner and wire load, and holds the
sum against two UI, 142.9 ps. Every decision was right at every condition, the
3 mV ones included, and every overdrive was within 20% of its aim. The loop
closed at tt and ff and missed at ss at every wire load, as the following
table shows.

| Figure | tt, `wload` 1 | ss, `wload` 1 | ss, `wload` 2 | ss, `wload` 3 | ff, `wload` 1 |
|---|---|---|---|---|---|
| Trim code, +h1 / −h1 slicer | +21 / −21 | +20 / −20 | +20 / −20 | +20 / −20 | +22 / −22 |
| Trip at that code (mV) | 32.55 / −32.55 | 32.09 / −32.13 | 32.36 / −32.37 | 32.12 / −32.10 | 31.60 / −31.60 |
| Overdrive of the small pattern decisions (mV), aim ∓4 | ∓4.55 | ∓4.09 / ±4.13 | ∓4.36 / ±4.37 | ∓4.12 / ±4.10 | ∓3.60 |
| Stress decisions wrong, of 9 | 0 | 0 | 0 | 0 | 0 |
| Slicer clock to output at 3 mV, +h1 / −h1 (ps) | 40.1 / 40.7 | 55.8 / 56.4 | 64.0 / 64.7 | 71.8 / 72.8 | 30.9 / 31.4 |
| Slicer clock to output at 60 mV (ps) | 34.0 | 46.7 | 54.2 | 61.5 | 26.4 |
| CK0 fall to Y, fall / rise (ps) | 13.7 / 9.9 | 22.9 / 28.6 | 32.0 / 37.6 | 41.8 / 46.4 | 10.7 / 7.5 |
| Y valid after its sample, 60 mV, fall / rise (ps) | 85.3 / 82.0 | 94.3 / 100.4 | 103.3 / 109.3 | 112.9 / 117.9 | 82.4 / 79.6 |
| YB valid after its sample, 60 mV, rise / fall (ps) | 94.9 / 91.5 | 107.3 / 114.3 | 117.3 / 124.1 | 127.8 / 133.8 | 90.1 / 86.9 |
| Y valid after its sample, 3 mV, +h1 / −h1 (ps) | 85.6 / 81.8 | 110.2 / 101.5 | 119.3 / 111.0 | 127.9 / 120.1 | 82.5 / 79.6 |
| YB valid after its sample, 3 mV, +h1 / −h1 (ps) | 95.4 / 91.3 | 123.3 / 115.0 | 133.3 / 125.6 | 142.9 / 135.6 | 90.1 / 86.8 |
| Worst h2 settling, `summer_dac.sp` (ps) | 33.3 | 36.7 | 39.2 | 41.6 | 30.9 |
| Worst Y valid plus h2 settling (ps) | 119.0 | 146.9 | 158.5 | 169.5 | 113.3 |
| Worst Y or YB valid plus h2 settling (ps) | 128.7 | 160.0 | 172.4 | 184.5 | 121.0 |

At ss with `wload = 2` the 3 mV decision is right, but Y is valid 119.3 ps
after its sample, so the loop takes 158.5 ps and misses two UI by 15.6 ps. With
YB, which drives the other half of the DAC, it misses by 29.6 ps. Even the
60 mV decisions miss by 5.6 ps on Y alone. The bench's old figure at ss with
`wload = 1` was 93.1 ps + 36.7 ps = 130 ps, taken from the falling Y of a
60 mV decision with 1 fF on Y.

These figures come from the slicer with a 3-fin trim tail (commit faa8cef).
With the trim pair at 6 fins on a 6-fin tail (commit 01f4d7e) the slicer
decides faster, and at ss with `wload = 2` the 3 mV decision left it 56.4 ps
after the clock, Y was valid 111.6 ps after its sample and YB 125.6 ps, and
with 39.2 ps of h2 settling the loop took 150.8 ps on Y and 164.8 ps on YB,
still past two UI by 7.9 and 21.9 ps. At `wload = 1` the loop took 138.1 ps
on Y (101.4 + 36.7 ps), inside two UI, and 151.1 ps on YB, and at
`wload = 3` 166.5 ps on Y and 181.5 ps on YB. Every decision was right, and
every overdrive was within 20% of its aim.

The odd decisions read at the fixed 175 ps instant count 4 errors at ss with
`wload` 2 and 3. That read is an early check of the bench and no capture
instant of the lane (`doc/notes/slicer-memory.md`, section 5). At the CK2
edges every decision is right.

## 2. Cause

Three terms add up.

The hold latch of `sel_mux` passes its input only after CK falls, 71.4 ps
after the sample. With a 60 mV input the slicer and the SR latch are done
before then, so Y is valid at the CK fall plus the output stage's delay. With
the `tap_dac` on Y and YB, 30 fins of gate on each plus their wire, that delay
is 32.0 ps to 37.6 ps at ss with `wload = 2`, against 20 ps to 22 ps with 1 fF
(`doc/notes/decision-path-junctions.md`). It grows by about 9 ps with each
step of the wire load.

With 3 mV of overdrive after the opposite decision, the slicer's output
falls 64.0 ps after the clock at ss with `wload = 2` and the SR latch follows
within about 15 ps, after the hold latch has opened. Y then follows the data,
40 ps after the SR latch, and is valid 119.3 ps after the sample.

YB comes from a 4/3-fin inverter after Y and carries the same 30 fins. It
lags Y by 14 ps to 15 ps at ss with `wload = 2`. The h2 settling of
`summer_dac.sp` is timed from D with D and DB switching together, so it leaves
this lag out (`doc/notes/tap_dac-decision-skew.md`).

The worst h2 settling itself, 36.7 ps to 41.6 ps at ss, already exceeds the
25 ps that `benches/crossed.py` allots to it.

## 3. Fix

Not fixed. The loop stays open on `signoff/pending` as `h2_loop`.

One attempt was run and not adopted. In `sel_mux`, YB was driven by a
clocked stage of its own from an inverted copy of the mux node, beside the
one for Y, so that both move on the CK fall, and both output stages went
from 14 and 10 fins to 20 and 14. In `mux_hold.sp` at ss with `wload = 2`,
on the same codes, Y was valid 107.0 and 111.1 ps after its sample at
60 mV (103.3 and 109.3 before) and 122.1 ps in the 3 mV case (119.3
before), and YB 134.4 ps (133.3 before). The larger stages load the mux
node, which the AOI22 drives, so the data reach them later, and the 4-fin
inverter that fed the YB stage was too small for its 34 fins. With the present settling, Y and YB must
both be valid within 103.7 ps of the sample at ss with `wload = 2`. That needs
both of the following.

- The 3 mV decision must reach the hold latch before CK falls, about 8 ps
  sooner than now, through a faster regeneration of the slicer latch or a
  faster SR latch.
- Y and YB must both settle within about 32 ps of the CK fall into the DAC's
  load, for example from complementary nodes of the hold latch with output
  stages sized for 30 fins and their wire.

Alternatively the h2 settling must shrink by the same margin. A change of any
of these cells needs the block benches and the lane rerun.

## 4. Run

Every figure of section 1 comes from `python3 benches/blocks/mux_hold.py ss:2 ss:1
ss:3 ff:1 tt:1 --folder /work/runs/muxhold_final2`, on the netlists of the
cells of commit faa8cef. In that run the operating point of the bench failed
at ff under KLU, in gmin and source stepping. The driver now repeats such a
run with ngspice's default solver, and ff was run again with it into the same
folder (`mux_hold_sparse.log`). Each condition has its own folder, such as
`/work/runs/muxhold_final2/ss_w2`, holding the trip runs (`trips`), the bench
(`mux_hold`), `summer_dac.sp` (`summer_dac`) and `figures.json`.

The attempt of section 3 ran the `mux_hold.sp` deck of the ss, `wload = 2`
run by hand on the same codes with the changed `sel_mux`, in
`/work/runs/mh_new_ssw2`.
The runs on the cells of commit 01f4d7e are `python3 benches/blocks/mux_hold.py
ss:2 --folder /work/runs/f3/muxhold` and `python3 benches/blocks/mux_hold.py
ss:1 ss:3 --folder /work/runs/f3/muxhold13`.

# aperture: clock run stopped on a timestep too small

## 1. Failure

`benches/blocks/mux_hold.py` at tt with `wload = 2` failed in the slicer
window's clock run: ngspice stopped at 2.603 ns with "Timestep too small ...
trouble with node ck180", short of the run's 3.09 ns (run folder
`/work/runs/s22/mux1/tt_w2/aperture`). The other five conditions ran.

## 2. Cause

`model/aperture.py` limited the transient step to 0.5 ps, against 1 ps in
the slicer ramp that drives the same `clk_buf`. Copies of the failed deck run
by hand stopped at the same time with the 0.5 ps limit and ran to the end
with a 1 ps limit or with `method=gear`.

## 3. Fix

The step limit is 1 ps, as in the slicer ramp. The window's points lie on a
1 ps grid of step times, which the limit does not coarsen. All seven
conditions of `make mux-hold` then ran through (`/work/runs/s22/mux_final`).

## 4. Run

The failed deck and its two copies in `/work/runs/s22/aptest`, by hand.

## 5. Second failure

The model bench at tt with `wload = 1` stopped in the same deck: "Timestep
too small ... trouble with node ck180" at 5.886 ns, on the 1 ps limit (run
folder `/work/runs/s23/model/bench_tt`, by hand). Its step times lay 23 fs
from those of the sign-off run of commit 2bc9b76, which ran through, because
the slicer ramp's insertion delay came out that much different. The same deck
with Gear integration ran to its end, and its window lay within 0.1 ps of the
sign-off run's (start 1.57, centre 5.57 and end 9.57 ps against 1.66, 5.66 and
9.66 ps; `/work/runs/s23/aptest`). The deck now integrates with Gear, as the
lane deck does. In the sign-off run of commit 7d03c19 the window's start moved
by 0.1 ps at tt, ss and ff against the run of commit 2bc9b76, and its centre
by 0.1 ps at tt and ss and by 0.9 ps at ff (3.64 to 4.55 ps).

# slicer: memory of the last decision at the slow corner

## 1. Failure

The model's slicer fit (`model/slicer.py`) measures each slicer's trip on a
slow ramp rising after a run of zeros and on one falling after a run of
ones, clocked by `clk_buf` with the lane's load. The two trips differ by
twice the memory of the last decision. The fits of the model bench gave the
memory listed in the following table.

| Corner | Memory (mV) | Run |
|---|---|---|
| tt | 0.08 | model bench by hand, `build/model/tt-final` |
| ss | 9.55 | model bench by hand, `build/model/ss-final` |
| ff | 0.01 | model bench by hand, `build/model/ff-final` |
| ss, `wload = 2` | 38.2 | model bench by hand, `build/fix/model-ssw2` |

At ss with doubled wire loads the first fit failed, because the +h1 slicer
never tripped on a ramp that ended at +60 mV. With the ramp widened to
±80 mV, calibration of `rx_ctrl` on the fitted model ended on cause 3
(line busy) at ss with `wload = 2`: inside a band of ±38 mV about its trip
the slicer repeats its last decision on an idle line, so the busy test at
±4 LSB (±9 mV) sees a constant output.

## 2. Cause

The memory grows with the wire load on the slicer and at the slow corner,
where the StrongARM's reset has the least time and drive in the clock's low
phase. The reset devices were sized before the junction areas were given to
every transistor. The cause was read from these trends and was not yet
isolated in a transient of the latch nodes.

## 3. Fix

Not fixed yet. The slicer's reset must clear the latch nodes within the
clock's low phase at ss with doubled wire loads. The slicer is in the path of
every fit of the model, so the change is left for the wire-load study, which
reruns the model and the lane at `wload` 1 to 3. The lane at ss with
`wload = 2` runs on the codes that the failed calibration left.

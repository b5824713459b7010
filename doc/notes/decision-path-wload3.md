# decision path: bit errors at three times the wire load

## 1. Failure

The wire-load study (`make wire-load`, run by hand on the schematic
netlists, run folder `build/wire_load/wload_3/lane`) ran the lane at ss with
`wload = 3` on the codes that `rx_ctrl` trained on the model refitted there.
It compared 416 bits and found 27 errors, 14 of them in the quiet window and
3 in the neighbour's window, while the inner eye at the summer outputs about
the trained thresholds was 233.5 mV (242.3 mV on the odd phase) and CK0 sat
0.028 UI from the sampling instant. At `wload = 1.5` the same run found no
error in 416 bits.

## 2. Cause

The eye at the slicer inputs is open, so the errors come from the decision
path behind them. The slicer's block benches at ss with `wload = 3`
(`doc/notes/slicer-memory.md`, runs `new-ss3-slicer_trim` and
`new-ss3-mux_hold`) show the slicer no longer resolving ±1 mV within its
evaluation, and the SR latch output of the odd +h1 slicer settling after its
clock falls even at 60 mV, so the slicer and the SR latch need about the
whole high phase. `mux_hold.sp` still decided every bit right at its CK2
edges there, with 37.5 ps of setup, so the failing step of the lane was not
isolated; the lane's waveforms at the failing bits were not read.

## 3. Fix

Not fixed. The specification sets its wire-load rows at twice the wire
load, where the lane at ss compared its bits with no error in the sign-off
run. Three times the load is a margin of the study, and its errors are
recorded in datasheet section 8. Holding it would need a faster latch in the
slicer or a lighter load on its latch nodes.

## 4. Later runs

The study on commit fc1db94, with the second-tap DAC on its own unheld mux,
found 15 errors in 416 bits at `wload = 3` with an inner eye of 241.6 mV,
against 13 on commit 01f4d7e, and none at `wload` 1, 1.5 and 2 (datasheet
section 8). `mux_hold` at ss with `wload = 3` on that commit decided every
bit right, with 45.9 ps of capture setup, and its second-tap loop took
144.1 ps against 142.9 ps (`doc/notes/decision-path-h2-loop.md`).

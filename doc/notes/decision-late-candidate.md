# decision path: the late candidate missed the open half period at ss

## 1. Failure

The first run of `model/decision.py` at ss stopped in `read_late`: "the late
candidate did not reach Y and H in cycle 2" (run folder
`/work/runs/s23/model/ss`, by hand). At tt the same deck read every cycle.

## 2. Cause

The driven latch of the late chain was set 30 ps after the source edge that
lowers CK0. At ss its outputs turned 55 ps after the CK0 fall (A and AB 22 ps
apart), so Y, which follows its candidate only while CK0 is low, had 20 ps
left before the next rise closed it. Y then moved at the following fall, 97 ps
after A, and the reading took no Y edge inside the window.

## 3. Fix

The latch is set 12 ps after the source edge, so that both outputs turn a few
picoseconds after the CK0 fall at every corner, and `read_late` fails unless
the later output turns after the fall and Y follows it before the next rise.
The window of each cycle starts at the measured fall instead of a half period
after the rise.

A first run of `benches/lane16.py`, made while the latch was set 5 ps after
the source edge, stopped in the same reading at 16 Gb/s.

## 4. Run

`model/decision.py` by hand at ss (`/work/runs/s23/model/ss`), then the model
bench at ss and ff (`/work/runs/s23/model/bench_ss`, `bench_ff`).

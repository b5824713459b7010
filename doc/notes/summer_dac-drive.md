# summer_dac: second-tap settling timed on a drive unlike the lane's

## 1. Failure

`benches/blocks/summer_dac.sp` drove the DAC's D and DB from two 3-fin
inverters fed by simultaneous 15 ps ramps and timed each step from D. With
the DAC's switch drivers at 12/8 fins, its worst step at ss with
`wload = 2` settled to 95% in 49.7 ps with 13% overshoot, against 26.0 ps
when the same DAC is driven from an SR latch and `sel_mux` as in the lane.
On the former drivers, with a 3-fin pull-down, the bench gave 39.2 ps where
the lane's order of D and DB, with DB 14 ps behind D, made the step later
still (`doc/notes/tap_dac-decision-skew.md`).

Driven from the SR latch and the mux, the bench's operating points then
failed at ff under KLU, in gmin and source stepping, twice in one run.

## 2. Cause

The DAC turns its old switch off before the new one turns on when D and DB
move together, its common source falls, and the current cells recover
slowly. In the lane the SR latch raises one output a stage before the other
falls, and the mux keeps that order, so the falling one of D and DB leads
by 7 to 20 ps and the new switch turns on first. The timing must therefore
come from the lane's own drive.

The drive holds two latches whose state the operating point must find: the
SR latch and the select latch of `sel_mux`, which is opaque with the clock
held low.

## 3. Fix

The bench drives D and DB from an `sr_latch` pulsed by two slicer-like
output stages and a `sel_mux` forced to A with its clock low, as in the
lane, and times each step from the later of D and DB. Nodesets start the
latches in the state of D high. The same deck then solved every operating
point at ff under KLU, and so did the deck with the sparse solver.
`mux_hold.py` still runs a deck once more on the sparse solver when its
operating point fails, whatever ngspice's exit code.

## 4. Run

`summer_dac.sp` through `mux_hold.py`'s summer run at ss with `wload = 2`,
at ff, tt and ss with `wload = 1`, with the inverter drive
(`/work/runs/s21/sd2_*`) and with the latch drive (`/work/runs/s21/sd3_*`),
and the failed deck at ff run by hand with nodesets and with the sparse
solver (`/work/runs/s21/opdbg`).

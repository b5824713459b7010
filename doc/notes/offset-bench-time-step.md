# offset bench: slicer trips that moved with the time step

## 1. Failure

In a run by hand of the offset bench at ff (4 seeds), the same slicer deck
gave different trips after the first and second calibration although every
source level in it was the same: the odd error slicer of seed 2 read
+0.41 mV after the first and +12.68 mV after the second. The first run had
stopped on a small time step with Gear's rule and ran with the trapezoidal
rule at 2 ps; the second stopped with both at 2 ps and ran with Gear's rule
at 1 ps.

## 2. Cause

The loop's trip depends on the integration of the StrongARM's regeneration
more than the bench allowed for. The first verifying deck of that seed, run
again with each rule and step limit (trip in mV):

| rule, step limit | odd data slicer A | odd error slicer |
|---|---|---|
| trapezoidal, 2 ps | -6.56 | +0.41 |
| Gear, 1 ps | -23.30 | +12.50 |
| Gear, 0.5 ps | -27.90 | +13.59 |
| trapezoidal, 1 ps | -29.29 | +14.50 |
| trapezoidal, 0.5 ps | -29.80 | +14.23 |
| trapezoidal, 0.25 ps | -30.44 | +14.50 |
| Gear, 0.25 ps | -30.02 | +14.50 |

At ss (seed 2, second verifying deck) Gear's rule at 2 ps, the bench's
first choice until then, put slicer A of the odd phase at -1.67 mV against
+0.66 mV at 0.5 ps, and the trapezoidal rule at 1 ps came within 0.2 mV of
0.5 ps on every slicer. The figures of earlier runs of the bench carry
errors of that size, most at ff.

## 3. Fix

Every slicer run starts with the trapezoidal rule at 1 ps, then 0.5 ps,
then Gear's rule at 0.25 ps if a run stops on a small time step. At ss the
deck took 18.8 s at 1 ps against 16.5 s with Gear's rule at 2 ps.

## 4. Run

Decks `first_02.sp` and `final_02.sp` of runs by hand of `benches/offset.py`
with `OFFSET_SEEDS=4` at ff and ss, run again in ngspice with each rule
and step limit.

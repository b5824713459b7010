# tap_dac data switch drive

## What failed

1. The first `tap_dac` drove its data switches through pass gates from D and
   DB. The pair crossed near 0.3 V, where both switches are off, so the common
   source node T fell from 0.32 V to 0.09 V and pulled the top nodes of the
   on bit cells down with it. The new switch then recharged about 6 fF from
   its output. The summer output overshot by 20% (full scale) and 27% (code
   10) and took 38 ps to stay within 5%, against 25 ps.
2. A select stage followed by a skewed inverter (fast rise, slow fall) removed
   the overshoot but settled in 37 ps at tt, because each stage drove the
   32-fin switch gate with a slow input edge.
3. Interlocked drivers, a cross-coupled NAND pair and a NAND that rises on the
   first of D and DB and falls on the last, never left both switches off, but
   the two edges follow one another: 30 to 33 ps at ss with a balanced drive.

## Fix

One sign-select tristate inverter drives each switch gate, with 12-fin pull-up
stacks and 3-fin pull-down stacks, so the rising gate leads and the falling
gate lags. A 6-fin keeper on each gate, gated by the other gate, pulls a gate
up as soon as the other falls, so both switches are never off together even
when D and DB arrive apart. With a balanced CMOS drive (3-fin inverters from
15 ps ramps) the worst settling to 95% of codes 31 and 10, both edges, is
16.3 ps at tt, 24.1 ps at ss and 12.8 ps at ff, with at most 4.7% overshoot.

## Runs

`benches/blocks/summer_dac.sp` at tt for items 1 and 2, and at tt, ss and ff
for items 3 and the fix.

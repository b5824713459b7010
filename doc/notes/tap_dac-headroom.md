# tap_dac current source headroom at ss

## What failed

With 16-fin data switches the common source node T sat at 0.15 V at full
scale at ss, and the five-high unit stacks below it lost current. The summer
output common mode moved 3.6 mV between codes 0 and 31, and the first step
was 1.79 mV against a mean step of 1.56 mV.

## Cause

A 16-fin switch carries 15 uA per fin at full scale and needs 0.52 V of gate
drive at ss, which leaves 0.15 V for the route switch and the unit stack.

## Fix

32-fin data switches at 7.5 uA per fin, the same density as the park
switches, hold T at 0.25 V. The common mode now moves 0.9 mV at ss and
0.2 mV at tt between codes 0 and 31, and the step spread is 0.07 LSB at ss.

## Runs

`benches/blocks/summer_dac.sp` at ss.

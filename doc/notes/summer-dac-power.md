# Summer and DAC power

## What failed

The two summers with their DACs draw 3.40 mA at tt, 2.38 mW, against 2.1 mW.

## Cause

A DAC steered about a constant common-mode current draws 31 LSB currents at
every code, 31 x 1.5 mV / R. Each summer carries three `tap_dac` cells (h2
and the offset pair), so 46.5 mV / R of DAC current flows in each load. The
load R is held at 214 ohm because the output common mode must stay at or
above 0.45 V at ss with that current, and at R = 250 ohm it would be 0.44 V.
The floor with R = 250 ohm would still be 2.18 mW.

## Fix

None in the cells. The lane energy has room for the 0.28 mW (0.02 pJ/bit).

## Runs

`benches/blocks/summer_dac.sp` at tt and ss.

# termination bench sweep end

## What failed

The first termination bench swept `ac dec 50 10e6 7e9`, and its last point was
6.68 GHz. The worst return loss was read at that point, 0.4 dB above its value
at 7 GHz.

## Fix

The bench sweeps `ac lin 700 10e6 7e9`, 10 MHz steps with both ends included.
A 100 ohm resistor in place of the pads gives more than 300 dB, and 50 ohm and
200 ohm each give 9.54 dB.

## Runs

`benches/termination.sp` at tt, ss and ff, and scratch copies with a resistor
in place of the pads at tt.

# slicer: trim gain followed the input common mode

## 1. Failure

With the trim pair on the input pair's tail, the threshold shift per millivolt of trim voltage was 4.7, 3.0 and 2.0 at input common modes of 0.45, 0.50 and 0.55 V (trim pair 4 fins at 0.66 V, tt).

## 2. Cause

The trim gates sit about 0.15 V above the summer output. On a shared tail the pair with the higher gates takes most of the current, so the split between the two pairs, and with it the trim gain, depends on the difference of the two common modes.

## 3. Fix

The trim pair has its own clocked tail. The trim gain then changes by less than 4% over 0.45 to 0.55 V of input common mode. The pair and its tail were made 8 and 12 fins so that the trim voltage stays small and the DAC output stays high.

## 4. Run

Scratch ramp runs at tt (slow input ramp over 48 clock cycles, 40 mV of trim voltage) for the shared and the separate tail.

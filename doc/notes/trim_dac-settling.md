# trim_dac: slow settling of the mirror line after a code change

## 1. Failure

With the first form of the segmented trim DAC (section 3 of
`trim_dac-monotonicity.md`), scratch transient runs at tt that held each
code for 1 ns showed the step from code 31 to 32 at 2.40 LSB and the next
steps at 0.30, 0.73 and 0.86 LSB; held for 6 ns the same steps were 1.11
and 0.91 LSB. The offset bench reads its characterising states 1.5 ns after
each change, and a run of the bench's state sequence on that form summed to
levels up to 0.75 LSB away from a run that held every code for 8 ns.

## 2. Cause

The thermometer lines themselves do not glitch (T1 and T3 stay above
0.696 V through the change). The cells' drains swing as their switches
change over, and their gate-drain capacitance kicks the common mirror line:
MIRROR rose by 6 mV within 100 ps and took several nanoseconds to return.
The mirror diode ran at 1.25 uA with 80 kohm of degeneration into some
40 fF of cell gates and decap, a time constant of a few nanoseconds, while
the logic's calibration waits 8 words after each code change.

## 3. Fix

The mirror runs at 5 uA: the p mirror output has 4 fins (1:1 with its
diode), the n diode 64 fins, so a 1-fin cell still carries 1/64 of it, and
its degeneration is 20 kohm for the same 0.1 V. This adds 3.75 uA per trim
DAC, 2.6 uW at tt. The bench's state sequence then sums to within 0.25 LSB
of the slow run at tt (seed 1).

## 4. Run

Scratch transient runs of one trim DAC on a 10 uA diode at tt and ss: every
code held 1, 6 or 8 ns, and the offset bench's 22 states held 1.5 ns each.

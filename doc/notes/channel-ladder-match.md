# Channel ladder mismatch with a one-sided loss split

## What failed

The first channel ladder put the skin branches only in the series arms and
the dielectric branches only in the shunt arms, with each section's delay
moved into a lossless T line behind a 50 ps ladder. An ABCD calculation of
that ladder in numpy (20 cells of 2.5 ps a section, the final loss values)
gave a return loss of only 16 dB at 3 GHz for one FR4 section. The whole
channel then showed 1.05 dB peak to peak of ripple on its insertion loss
below 20 GHz and was not monotonic, because the sections' reflections met
across the T lines.

Two smaller faults showed in the same calculation. A chain of L-sections
(series arm then shunt arm) had a return loss of only 14 dB at 20 GHz from
its unmatched end, and with 10 cells a section the loss went non-monotonic
above 11 GHz.

## Cause

Squeezing a section's loss into 50 ps of ladder makes the ladder's own L and
C 20 times smaller than the line's, while the loss terms stay the same size.
The dielectric branches' dispersive capacitance and the skin branches'
internal inductance then dominate the arms, so the ladder is no longer a
50 ohm line.

## Fix

Every loss term is split evenly between the series arm and the shunt arm,
the shunt half being the dual (R-C for R-L) of the series half, so each cell
keeps Zs/Yp = z0^2 at every frequency. The first-order loss and phase are
unchanged. Cells are symmetric (half the cell inductance on each side), and a
section has 20 cells with interleaved corners. The same calculation then gave
a return loss better than 30 dB to 20 GHz per section and 0.03 dB of ripple,
and the ngspice AC run of `channel` between 50 ohm legs is monotonic from
10 MHz to 50 GHz (5000 points), 14.00 dB at 7 GHz.

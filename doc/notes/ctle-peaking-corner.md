# ctle peaking and its lowest corner

## What failed

The first CTLE (Rs 400 ohm, Cs 200 fF) gave 7.5 dB of peaking and a DC gain of
-5.0 dB at tt, against 8.6 dB and -6 dB from the hand model, and its peaking
was lowest at ss, not at ff.

## Cause

Each split tail sits at 0.18 V at tt and 0.15 V at ss (input common mode
0.48 V), where its output resistance is about 1.3 kohm. That resistance
shunts Rs/2 at low frequency, so the DC degeneration is weaker than
1 + gm Rs/2, most of all at ss where the drain is lowest.

## Fix

Rs is 470 ohm and Cs 220 fF. The peaking is 8.8 dB at tt, 8.0 dB at ss and
8.2 dB at ff, with DC gains of -5.9, -5.1 and -6.3 dB. The CTLE is held at
the worst of the three corners, which is ss for this design.

## Runs

`benches/ctle.sp` at tt, ss and ff.

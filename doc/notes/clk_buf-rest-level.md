# clk_buf: outputs at mid-rail at the operating point

## What failed

With four inverters of equal ratio behind the self-biased stage, every node of
the chain sat at the trip point at the operating point, so CK0 and CK180 were
near 0.34 V. The operating point of clk_buf with clk_div behind it then
failed at tt, ss and ff, because the divider's divide-by-2 loop is an odd
ring when both latches are half open.

## Cause

The feedback resistor holds the first stage at its own trip point, and equal
stages behind it have the same trip point, so nothing pulls the chain to a
rail.

## Fix

The second stage has 8 p-channel against 6 n-channel fins, so its trip point
is above the first stage's and the chain rests with CK0 and CK180 high. The
third stage is p-channel heavy as well (15/9), which puts one fast and one
slow transition on each output edge. The duty cycle moved from 51.7% (only
the second stage skewed) to 50.2% at tt, and the skew of CK0 against the
inverted CK180 from 2.5 ps to 0.3 ps.

## Runs

`benches/clk_buf.sp` at tt for the three ratios, then at tt, ss and ff;
scratch `.op` decks of clk_buf and clk_div.

# clk_div: CK2B overlapped CK2 in the divide-by-4 flop

## What failed

After the CK2 delay went in, the demux bench gave CK4 rising 87 ps and falling
50 ps after CK0 at tt. The divide-by-4 flop toggled, but its clock pair no
longer had one polarity of its latches closed at every instant.

## Cause

CK2B was still taken from the complement output of the divide-by-2 flop
through one inverter, so it changed about 25 ps before CK2. For that time
both latches of the divide-by-4 flop had their p-channel paths open.

## Fix

CK2B is the inverse of CK2, one 2-fin inverter later, so the divide-by-4 flop
sees the same clock order as every demux flop with its local inverter.

## Runs

`benches/blocks/demux.sp` at tt, ss and ff before the change, and the scratch
CK2 lag deck after it.

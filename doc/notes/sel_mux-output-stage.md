# sel_mux: output hold latch too slow behind the CK fall

## 1. Failure

The first three output stages were an AOI22 into a 4-fin clocked inverter, a clocked AOI22 with three devices in series, and an AOI22 into a transmission gate and an inverter. At ss with about 2.5 fF on Y they gave 27 ps to 40 ps from A to Y and 25 ps to 30 ps from the CK fall to Y. In the first mux_hold run at tt the odd Y reached its new value 18 ps after the CK0 edge, so a capture 160 ps after the even sample read the previous odd bit.

## 2. Cause

Y carries the demux input, the DAC switch gates and the other phase's select input, about 30 times the input capacitance of a 1-fin inverter. Every stage between the CK fall and Y costs close to one FO4 delay, which is 8.6 ps at ss. A falling Y also waits for the local CKB inverter.

## 3. Fix

The hold latch is now a clocked inverter that drives Y itself, 14 p-channel and 10 n-channel fins in each stack, with the clock devices next to Y and a 5/4-fin local clock inverter. The test at ss gives 12.8 ps (Y rising) and 16.5 ps (Y falling) from the CK fall. The path from A to Y stays at about 29 ps at ss, which is above the 12 ps budget but ends before the hold latch opens, because A and B settle about 45 ps after the sampling edge and the latch opens at 71 ps.

## 4. Run

Scratch clock-to-Y and A-to-Y runs of sel_mux at ss with the SR latch as driver and the bench loads, then the mux_hold bench at tt.

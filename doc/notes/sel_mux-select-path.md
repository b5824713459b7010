# sel_mux: select settled after the hold latch opened

## 1. Failure

In the first mux_hold run at ss the even select reached the mux 50 ps after the other phase's Y had changed, so PICK_A was still moving when CK0 fell. The hold latch then passed the wrong candidate for about 25 ps and Y dipped to 0.08 V after the CK0 fall that should have released bit n. Y recovered before the next even sample, so the printed figures passed, but the h2 DAC would have seen a wrong pulse.

## 2. Cause

The select latch and the force gates used 1-fin devices, and five stages lie between SEL and the mux gates. At ss each stage took close to 10 ps.

## 3. Fix

The select latch input and clock devices went to 3 fins, its inverter to 2 fins and the force gates to 2 and 3 fins. PICK_A now settles 49 ps after bit n's sampling edge at ss, 22 ps before the CK0 fall, and Y stays above 0.63 V through the whole cycle.

## 4. Run

mux_hold at ss with the even mux nodes written out, before and after the change.

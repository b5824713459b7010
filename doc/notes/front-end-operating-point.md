# model: the front end's operating point failed at ff

## 1. Failure

In the sign-off run of the fault `tap_dac_sign_backwards`, the model bench at
ff stopped in its first deck, the front end's small-signal response: the
operating point failed in dynamic gmin, true gmin and source stepping, and
ngspice's transient operating point then ran until the bench's time-out. The
same deck without the fault also needed gmin stepping at ff (26 s).

## 2. Cause

The deck holds both phases at rest with their clocks low, so every SR latch,
the select keeper of each mux and the latches of each demux hold a state that
nothing drives. The second-tap DAC takes its data from the mux output, so the
operating point has to settle that chain of held states, and with the
1 Tohm shunt of the lane decks Newton found no way in. Removing the second-tap
DAC, or the demuxes, let it converge (runs by hand at ff).

## 3. Fix

The two front-end decks of the model (`model/frontend.py`) put 1 Gohm on every
node instead of 1 Tohm: under a nanoampere from any node. With the fault the
operating point at ff then converged in dynamic gmin stepping, and without it
the CTLE output common mode moved by 13 uV. The model bench by hand with the
fault gave 57.14 us (the whole run, not adapted) at tt, ss and ff, so the
adaptation row fails as the fault means it to; without the fault at ff it gave
2.63 us and 0.814 UI, as before.

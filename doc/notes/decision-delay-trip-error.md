# decision path: the delay law bent at 1 mV

## 1. Failure

The first fit of the slicer's delay at tt, t0 + tau ln(V0 / overdrive), left
3.4 ps of residual on the falling decisions: 45.4 ps at 1 mV against 39.1 ps at
2 mV, where the octaves above 4 mV added 1.7 to 2.0 ps each. One rising
decision at 1 mV was not taken at all (run folder `/work/runs/s23/model/tt`,
by hand).

## 2. Cause

The inputs are set about the trip and memory that the slicer ramp fitted,
which come from slow ramps after runs of equal decisions. In this deck every
decision follows an opposite one, and the trips sit about 0.5 mV (rising) and
0.9 mV (falling) nearer the inputs, so the least overdrive is a fraction of its
nominal value.

## 3. Fix

The law carries the bench's trip error e as a third term, t0 + tau
ln(V0 / (overdrive + e)), with e searched between -0.98 of the least overdrive
and +1 mV. The model uses t0 and tau about its own trips. At tt the residual
fell to 0.28 ps (rising) and 0.57 ps (falling), with tau of 2.13 and 2.34 ps.
An untaken decision is counted as unresolved and printed by the model bench.

## 4. Run

The same run's readings refitted by hand.

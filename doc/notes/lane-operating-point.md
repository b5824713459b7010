# Lane: operating point of the whole lane failed

## Failure

The lane deck with the transistor front end, DACs, slicers, latches and muxes
(clocks and demux still behavioural) ran 20 minutes and stopped with
"Transient op failed, timestep too small" after dynamic gmin, true gmin and
source stepping had all failed. The same deck with `op` alone converged only
through source stepping.

## Cause

Many nodes of the DAC current cells and latches sit between two devices that
are both off at the operating point, so only junction leakage defines them and
the Newton matrix is nearly singular. The slicers of one phase also evaluate
at time zero with nearly equal inputs.

## Fix

Every lane deck sets `.option rshunt=1e12`, a 1 Tohm shunt on every node,
which draws under 1 pA at the rail. The operating point then converges in
dynamic gmin stepping (`benches/lane.py`, tt).

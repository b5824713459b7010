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

## Second failure: the clock buffer

With the transistor `clk_buf` and `clk_div` in place, the operating point
failed again. The clock buffer is AC coupled and self-biased, so at DC every
inverter of its chain sits at mid-rail, and the divider's flip-flops, clocked
by a mid-rail CK0, have no stable state.

## Fix

The lane deck holds CK0 and CK180 at the rails with `.ic`, which ngspice
applies to the operating point only. Holding the outputs alone left the
chain inside the buffer at mid-rail, and at ff the transient stopped with
"timestep too small" 2.6 ps after the release. The input nodes of both
chains (`p_bias`, `n_bias`) are now held at the matching rails too, so the
whole chain starts consistent and its input drifts to the self-bias point
through the 50 kohm feedback resistor (`benches/lane.py`, ff).

## Third failure: the divider at ff

At ff the operating point of the lane with the neighbour's current off still
failed in every stepping method, while the same deck with the neighbour on
converged. The divider has no reset, so its state at the operating point is
whatever Newton's path finds, and at ff no path found one. Holding CK2, CK2B
and CK1G75 at the rails as well, again for the operating point alone, gives a
converged operating point without any stepping (`benches/lane.py`, ff).

## Fourth failure: one phase evaluating at the operating point

With CK180 held high, the odd slicers sat in evaluation at the operating
point with nearly equal inputs, and at ff the operating point of one deck
failed again once the codes changed. Both clocks and both buffer inputs are
now held low, so every StrongARM is in reset at the operating point, and the
operating points at tt, ss, ss with doubled wire loads and ff converged in
dynamic gmin stepping.

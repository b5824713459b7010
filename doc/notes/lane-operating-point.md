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

## Fifth failure: ff again, with other codes

With the codes of a later pulse response at ff (trims 9, -10 and 41, h2 4),
the operating point failed again in every stepping method, with a singular
matrix reported at CK180 and a clock-buffer device. Each of the holds above
mended one case, and the next change of codes or corner broke another: the
divider has no reset and the buffer no DC level, so the operating point of
the running lane is not a well-posed problem.

## Fix

The lane deck no longer asks for that operating point. The board supply and
the reference current rise from zero over 2 ns, so the operating point is
the lane with every rail at zero, which converges at once, and the clock
buffer, the divider and the latches find their states as the supply rises;
the first bit reaches the pads after the 6.4 ns flight. The holds of the
clocks and the divider are gone. A 200 ps rise rang the package to 0.96 V on VDD and -0.23 V on VSS,
and the Newton iteration failed at the first CK0 edge, so the rise is 2 ns,
over twice the period of the package's resonance, with about 20 mV of
overshoot. With the trapezoidal rule the iteration at the package's lead
node still failed at a CK0 edge 0.3 ns after the rise at ff ("timestep too
small", trouble with node `xpkg.vddl`, with and without the 1:2 stage);
with Gear integration (`.option method=gear`) the same deck runs on
(`benches/lane.py`, ff). The pad common mode of the first compared bit is
now held against the idle line 4 UI before the first bit arrives.

## Sixth failure: no bias after the power-up

The first lane runs with the power-up compared no bits at any corner: the
summer outputs sat at VDD to the end of the run. `rx_bias` filters each
bias line through 10 kohm and 2 pF, and the 25 uA reference charges those
8 pF from zero, so the lines had reached about a third of their level 60 ns
after the rise (a deck of `rx_bias` alone at tt).

## Fix

The four bias lines start, by `.ic`, near their levels in the operating
point at full supply, which the tap DAC deck of the same corner prints, and
the 2 pF hold them while the supply rises.

## Seventh failure: the bias lines kicked by the power-up

With the lines started at their levels, the summer output common mode still
rose by 2.0 to 3.4 mV over the lane run at every corner, and the neighbour's
window, 18 ns after the quiet one, showed the larger eye (eye loss -0.13% to
-0.49%, sign-off run of commit 1dc58ec). A power-up of the front end alone
showed the cause: the rising supply kicks NB_DAC up by about 8 mV and NB_ERR
down by about 6 mV through the gates of the tails they feed, and the 20 ns
filters then take the whole run to recover, moving the DAC currents with
them.

## Fix

Each line starts below its level by the kick that the same power-up of the
front end alone measures 0.5 ns after the supply is up (`bias_start` in
`benches/lane.py`, printed as `bias_kick_*_mv`). At tt the lines then sit
within 0.5 mV of their levels from the end of the rise to 30 ns, and the even
summer output moves by 0.06 mV over those 27 ns (a scratch deck of the front
end, 2 ps steps), against 3 to 5 mV before. In the sign-off run of commit 61c7a0c the summer
output common mode moved by 0.33 to 0.52 mV over the lane run, and the eye
loss read 0.09% to 0.42%.

# Lane: the sign-off run timed out at ss and ff

## Failure

In the sign-off run of `.ci/run` on a clean clone, the bench `lane` finished
at tt but had not finished at ss and ff after its 100 minutes, so the rows of
the lane had no value at those corners. The four lane commands (tt, ss, ff
and ss with doubled wire loads) run at the same time, and each ran two lane
decks side by side, on a machine of two cores.

## Cause

Each lane command cost about 10 CPU minutes before the lane decks (clock
buffer, DAC steps and the pulse response, all at a 1 ps step limit) and two
decks of about 34 ns each at a 1 ps step limit. The lane decks hold XSPICE
devices (the 1:2 stage in `d_cosim` and its bridges), for which ngspice
lowers `trtol` to 1, so the step stays near its limit throughout: 2821 time
points in the first 2.5 ns at tt, at about 3.2 Newton iterations each, whose
time goes almost all into loading the BSIM-CMG devices (7308 equations).

## Fix

- One lane deck instead of two. The neighbour's current starts right after a
  quiet window of 128 bits, and its window holds the same bits at the same
  clock phases two PRBS-7 periods later (`benches/lane.py`). The package's
  decap now has the series resistance of a MOS decap (0.6 ohm, Q about 4), so
  the die rail settles within about 3 ns of a step instead of ringing for
  8 ns, and the neighbour's amplitude is 6 mA so that its window still sees
  more than 20 mVpp (`spice/package.spice`).
- A step limit of 2 ps in the lane deck and the pulse response. Against
  1 ps, over the first 2.5 ns of the tt lane, the clock edges moved by
  0.2 ps and the slicer inputs by 0.1 mV, with 57% of the time points.
- The trim ramp spans +-120 mV in 160 clock cycles instead of +-180 mV in
  240, with the same 1.5 mV a decision.
- The pulse response starts 0.3 ns after time zero instead of 1 ns.

Two further cuts were tried and dropped: a 3 ps limit stopped with "timestep
too small" 0.2 ns after the power-up at tt, and `.option xtrtol=7` (keeping
`trtol` at 7 beside the XSPICE devices) stopped the same way at ff after
3.1 ns while saving only a quarter of the time points (scratch decks of the
lane's first 3 to 10 ns).

The trim ramp stays at a 1 ps limit: at 2 ps each StrongARM's trip moved by
one or two 1.5 mV ramp steps, so the tt steps read 1.750 and 3.800 mV
instead of 1.675 and 3.550 mV, while 0.5 ps read 1.650 and 3.550 mV. The
lane's eye is measured on the summer outputs, where 2 ps and 1 ps agree
within 0.1 mV; its slicer decisions carry the same 2 mV, against an inner
eye of about 250 mV.

## Result

`.ci/run` on a clean clone of commit 1dc58ec took 32 minutes in all (122 CPU
minutes); its spec check, with the four lane runs side by side, took 1926 s.
With the bias lines' start of commit 61c7a0c it took 30 minutes (114 CPU
minutes, spec check 1797 s).

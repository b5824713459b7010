# clk_div and demux4: dynamic flops lost the operating point

## What failed

The first divider and demux used true single-phase clock (TSPC) flops, with a
keeper on the divider output only. The operating point of the divider with CK
held high failed at tt and ff ("Transient op failed, timestep too small")
after gmin and source stepping, and so did the divider and four demux4 with
the clock source at 0, mid-rail or VDD. C2MOS flops with no keepers failed
more often, and transmission-gate flops converged in 6 of 18 trials.

## Cause

A TSPC flop with the clock high leaves its first and second stages floating
unless the data pulls them down, so the divide-by-2 loop becomes an odd ring
through nodes that only leakage defines. The OSDI BSIM-CMG model has no
voltage limiting, and Newton steps on such nodes end in NaN.

## Fix

Every flop is a static C2MOS master-slave pair with a clocked feedback inverter
in each latch, so every storage node is driven in both clock phases. With the
clock buffer in front (next note) the operating point of clk_buf, clk_div and
two demux4 converged in 18 of 18 trials (three corners, two data levels,
three input common modes) with `.option rshunt=1e9`.

## Runs

Scratch `.op` decks of clk_div and demux4 at tt, ss and ff, with the clock at
0, 0.35 V and 0.7 V, then the clk_buf, clk_div and demux4 deck.

# flow: the word clock's root through clock tree synthesis

## 1. Failure

In the first routed runs of `rx_ctrl` on the stock flow, three things
broke around CK875, the word clock that the phase register of `rx_deser2`
divides from CK1G75.

- Clock tree synthesis stopped with signal 11. The flow's clock-inverter
  repair had replaced the inverter after the phase register, which is the
  pin that the SDC creates CK875 on, so the generated clock lost its source.
- With a port buffer on the CK875 output, the tree builder skipped the
  whole CK875 tree (CTS-0105), because the root net then drives a buffer.
- The flow's final report, with the slow and fast corners in one session,
  gave CK875 the other corner's delay up to its divider, and read a hold
  slack of −314 ps at the fast corner where one corner alone read −93 ps.

## 2. Cause

The generated clock sits on a gate that the stock repair treats as an
ordinary inverter, and the port buffering and the multi-corner session are
the flow's defaults, which suit a clock from a port.

## 3. Fix

`flow/keep_word_clock.tcl`, run before the tree is built, holds the gate
with `set_dont_touch`, sizes it to INVx4 and moves the word enables behind
a buffer of their own. `BUFFER_PORTS_ARGS = -inputs` leaves the CK875
output without a port buffer. `flow/corner_slack.tcl` times each corner in
an OpenROAD session of its own on the final database, SDC and SPEF, and
the bench `flow` reads its slack from that report and fails if either
corner is missing.

## 4. Run

The flow run by hand with `benches/flow.py` on four cores built the tree
for both clocks and reported hold at +15.46 ps at the fast corner, and the
sign-off run of `.ci/run` on a clean clone of commit eb43f69 gave the same
figures. Setup at the slow corner is still missed
(`doc/notes/flow-setup-slack.md`).

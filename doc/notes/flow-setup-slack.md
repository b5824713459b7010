# flow: setup slack of the routed logic at the slow corner

## 1. Failure

The stock OpenROAD flow (`flow/config.mk`, `make flow`) routes `rx_ctrl`
with no violation, and holds at the fast corner, but misses setup at the
slow corner with the 5% derate. Each corner is timed in a session of its
own on the final database, SDC and SPEF (`flow/corner_slack.tcl`).

## 2. Cause

Two groups of paths miss at the slow corner, both behind the word clock's
tree.

- The register read-back `REG_RDATA` leaves at 25% of the word period
  before the next CK875 edge at the port, while its registers are clocked
  about 190 ps later through the CK875 tree. The read mux does not fit in
  what is left: −19.6 ps.
- `RSTN` enters at 25% of the word period after CK875 at the port, and its
  recovery check at the flops of `rx_deser2` is against CK1G75's falling
  edge, which those flops see ahead of the word clock that launches the
  reset: −14.7 ps.

## 3. Attempts

Each run below is the whole flow on four cores from the RTL, timed as in
section 1. The SDC was the same in every run: the 5% derate, DOUT and EOUT
between 24.9 and 66.6 ps after CK1G75 as the lane measured them, and 25%
of the word period on every other port.

| Run | Change | Setup slack (ps) | Hold slack (ps) |
|---|---|---|---|
| 1 | RVT cells only | −195 | not read |
| 2 | RVT and LVT cells, `SETUP_SLACK_MARGIN = 50` | −50.9 | −16.8 |
| 3 | RVT and LVT cells, utilisation 60%, placement density 0.70 | −499 | not read |
| 4 | RVT and LVT cells, utilisation 50%, density 0.60, no setup margin | −19.56 | 15.46 |

Run 4 is the configuration in `flow/config.mk` (822 s, 2227 CPU s). The
CK875 root gate is held and widened before the tree is built
(`flow/keep_word_clock.tcl`), because the flow's clock-inverter repair
removed the gate that carries the generated clock and the tree builder then
stopped, and the single phase register drove every word enable.

## 4. Fix

Both groups of paths were removed in the RTL, and the port budgets of the
SDC stayed as they were.

- `rx_regs` registers its read-back. The read mux settles into a flop on
  the rising edge of CK875, so `REG_RDATA` leaves from a register clocked
  through the tree and a read shows one CK875 edge after `REG_ADDR`
  changes. The register bench reads at the next falling edge
  (`benches/cocotb/rxbench.py`).
- `rx_deser2` takes `RSTN` through two flops of its own on the CK1G75
  falling edge, cleared at once by `RSTN`, and its stage flops clear on the
  second flop's output. Its reset is then released by its own clock, and
  the word pairing still counts from an even number of falls. CK875 stays
  low until that release, so the flops of `rx_ctrl`, which take `RSTN`
  directly, see no clock edge until it has long risen.

The whole flow from the RTL, as in section 3, gave the following figures
(run 5, `benches/flow.py` by hand on four cores, beside a lane and the
logic bench, in 1220 s and 2650 CPU s).

| Run | Change | Setup slack (ps) | Hold slack (ps) |
|---|---|---|---|
| 5 | run 4 with the registered read-back and the 1:2 stage's reset synchroniser | +42.03 | +30.91 |

The routed block had no violation after detailed routing, 11442 cells and
2396.2 µm² of core. The logic bench passed its 13 cases with no unknown
output after reset, and the unit tests' replay of the 1:2 stage matched the
lane's bits from one word after the stage's release.

# rx_ctrl power: gate-level models of the LVT cells

## 1. Failure

Once the flow took LVT cells beside RVT ones, the gate-level build of the
routed netlist for the activity run stopped on
`INVx1_ASAP7_75t_L has pins but no cell model`, and the power analysis
would have left those cells without Liberty.

## 2. Cause

The asap7 platform gives Verilog models for the RVT cells only, and the
power script read the RVT TT Liberty only.

## 3. Fix

`benches/ctrl_power.py` writes a run-time copy of the RVT models renamed to
the LVT cells, without the primitives that the RVT files already define,
since each LVT cell has the function of the RVT cell of the same name. The
power analysis reads the TT Liberty of both flavours, and it fails on any
cell without a Liberty cell.

## 4. Run

On the routed design of the flow run by hand, 35,590 of 35,590 pins were
annotated from the VCD and `rx_ctrl` drew 3.415 mW. The sign-off run of
`.ci/run` on a clean clone of commit eb43f69 gave 3.42 mW, 0.244 pJ/bit.

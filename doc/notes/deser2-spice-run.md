# rx_deser2 on the cell SPICE: operating point, time step and run time

## 1. Failure

The 1:2 stage's synthesised netlist on the kit's extracted cell netlists
failed in ngspice in three ways on the lane record at tt.

- The model card rejected the cell netlists' `W=` on every device.
- The operating point at full supply failed with KLU and with the sparse
  solver, in gmin and source stepping alike.
- With a 5 ps or 20 ps step limit the run stopped with "timestep too small"
  in its first clock cycles.

Once it ran, the whole lane record took 1930 CPU s, which would have made
the lane bench at tt the end of CI by about half an hour.

## 2. Cause

The kit's BSIM-CMG card takes the width from `nfin` only. The stage's 49
flops have no state that the solver can find at full supply without a
path from zero. The extracted cells hold many small RC nodes that a long
step jumps across.

## 3. Fix

`benches/deser2_spice.py` drops `W=` and names each device with N. The
stage's supply rises from zero with the lane's own power-up, and RSTN rises
with it and pulses low over the lane's reset. The step limit is the lane's
2 ps. The run ends two words after the energy window, since every word
formed from the window's bits is read by then.

## 4. Run

The full record by hand gave 0.0159 pJ/bit with 64 words equal to the
Icarus replay. The shortened run on the same record gave the same energy
with 32 words compared in 966 CPU s, and in the sign-off run of `.ci/run`
on a clean clone of commit eb43f69 the same 0.0159 pJ/bit with 32 words
equal (3224 CPU s, beside the other benches and the lane's own flow).

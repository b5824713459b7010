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

## 5. Pieces side by side

In the sign-off run of commit eb43f69 the stage's single run took about
1000 s of the lane bench's 2620 s at tt, after the transistor lane and
before the logic's power run, so it set the end of CI's row phase. At tt
the energy window begins 9.0 ns into the lane's record, behind the
channel's flight, and a single run spends those 9.0 ns of its 20.4 ns
before the window.

The span from the window's start to two words after its end is now cut
into five pieces of two words, which run side by side beside the logic's
power run. Each piece takes the lane's record shifted by whole words, so
that its part begins 2.5 to 3.5 words after its own reset. Its supply rises
in 1.2 ns and its RSTN pulse comes one word ahead of the lane's, so the
stage's release meets CK1G75 at the lane's phase and pairs the same bytes.
Each piece's words are compared with the Icarus replay over its own part,
and the energy is the sum over the parts within the window.

A first form shifted each piece by whole pieces and kept the lane's own
lead of 9.0 ns, so every piece ran 11.3 ns. Its runs on the record of a
lane at tt (commit c2d920f with the reset synchroniser and the registered
read-back) gave 0.01632 pJ/bit with 30 words equal to the replay. The
present form on the same record gave 0.01632 pJ/bit with the 20 words of
its span equal, each piece part within 0.03% of the first form's, and every
piece ran 6.73 ns. Five pieces took 12 minutes of wall time on a machine
loaded with about 11 runs on 8 cores. In the sign-off run of `.ci/run` on a
clean clone of commit 86c070a they took 398 s beside the logic's power run,
with the same 0.01632 pJ/bit and 20 words equal, and the lane bench at tt
took 2111 s against 2620 s in the run of commit eb43f69.

That run also found two traps. ngspice prints its analysis time for
`rusage time`, not `rusage totaltime`, and that time is the run's wall
time, so the bench now prints the pieces' wall time (`deser2_wall_s`)
instead of a CPU figure. The written end of a run carried six digits, so a
piece could end a fraction of a femtosecond before its part, and each piece
now runs one step past it.

# offset bench: slicer run's operating point failed under KLU at ff

## 1. Failure

On the slicer with a 6-fin trim pair on a 6-fin tail, the offset bench at
ff stopped at seed 6: its slicer run at code 0 (`zero_06`) failed its
transient operating point with the trapezoidal rule at 1 ps and 0.5 ps and
with Gear's rule at 0.25 ps, with singular-matrix warnings at an SR latch
node, and the bench ended with ngspice's exit code 1 (run by hand of
`benches/offset.py` at ff on the cells of commit 01f4d7e).

## 2. Cause

The operating point, not the time step, failed, and each rule repeated it.
The same deck with the sparse solver in place of KLU ran to its end in
23 s. The `mux_hold` bench met the same failure at ff.

## 3. Fix

A run whose log shows a failed transient operating point runs once more
with the sparse solver before the next integration rule, and the bench
counts it in `runs_integrated_again`. The test
`test_a_failed_operating_point_runs_again_with_the_sparse_solver` covers it.

## 4. Run

The failed deck of seed 6, run by hand with `.option sparse` in place of
`klu`, then `benches/offset.py` at ff with the fix.

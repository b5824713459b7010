# decision path: operating point failed under KLU with the fault patch

## 1. Failure

In the sign-off run of commit 7d03c19 the fault `tap_dac_sign_backwards`
was not caught: its model bench stopped at ss in `decision_overdrive0` and at
ff in `decision_overdrive1` on "Transient op failed, timestep too small",
so two of the three corners gave no adaptation time. At tt it gave 57.1 µs
against 50 µs. Without the patch every corner ran.

## 2. Cause

With the tap DAC's data switches reversed, the operating point of the
overdrive run failed under KLU through dynamic gmin, true gmin and source
stepping. The same deck run by hand on the sparse solver found its operating
point by dynamic gmin stepping and ran to its end at both corners
(`/work/runs/s23/optest`).

## 3. Fix

`model/decision.py` runs a deck whose operating point fails under KLU once
more on the sparse solver and says so in the bench's output, as the offset
bench and `mux_hold` already do. Any other failure, and a failure on the
sparse solver, still fails the fit.

## 4. Run

The model bench at ss and ff by hand on a copy of the tree with the fault's
patch applied (`/work/runs/s23/faultcopy`): each corner ran its failed deck
again on the sparse solver and gave 57.1 µs with `adapted = 0`, so the fault
fails the adaptation row at every corner.

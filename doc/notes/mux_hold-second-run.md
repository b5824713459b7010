# mux_hold: every deck simulated twice

## 1. Failure

`mux_hold` at tt, with both `wload` 1 and 2, printed every figure and then
failed: its log ended on a second transient operating point that failed
under KLU. The CPU of every run was about twice that of its transient.

## 2. Cause

In batch mode ngspice simulates a deck that holds `.meas` lines once more
after its `.control` block has run, whatever that block did. A three-line
deck with one `.meas` line and `run` in its control block showed two
transient solutions, and none without the `.meas` line or with `quit` at the
end of the block. The lane's and the model's decks hold no `.meas` lines,
and `benches/clk_buf.sp` has no control block, so each of them runs once.

## 3. Fix

`mux_hold.sp` ends its control block with `quit`. Its figures, the `.meas`
lines among them, come from the first run, and every condition then runs
once.

## 4. Run

`python3 benches/blocks/mux_hold.py ss:1 ss:2 ss:3 tt:1 tt:2 ff:1 ff:2`
before and after the fix, and the three-line deck by hand.

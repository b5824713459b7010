# demux bench: control-section checks that passed or failed for the wrong reason

## What failed

1. The first demux bench ran its 11.6 ns transient twice and took 624 s.
2. Its bit check reported 256 errors of 256, then, once fixed, every compare
   gave the same answer whatever the demux did.

## Cause

1. ngspice in batch mode runs a deck that has `.meas` lines again after the
   control section's `run`.
2. A `>` inside a `let` or `if` of the control section is an output
   redirection, not a comparison, so `let want = v(x)[i] > half` wrote a file
   named `half` and kept the level itself.

## Fix

Every figure of the bench is measured in the control section, and the check
uses `gt`, `lt`, `eq` and `ne`. Each compare starts from two unequal values,
so a sample that fails counts as an error. A bench copy that read the wrong
word order gave errors in every stream.

## Runs

`benches/blocks/demux.sp` at tt, before and after.

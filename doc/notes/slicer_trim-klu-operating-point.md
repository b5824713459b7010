# slicer_trim: a failed operating point gave a wrong trip without an error

## 1. Failure

With the bench biased from `rx_bias`, `benches/blocks/slicer_trim.sp` at ff
gave a data trip of 120.0 mV and an error trip of 270.0 mV at trim code 48,
above its trips at code 63 (83.2 and 246.1 mV). The log held 36 lines of
"source stepping failed" and no error, so `benches/crossed.py` read the
figures as good (run folder `/work/runs/s22/trim_final/ff`).

## 2. Cause

Every step of the bench's bisections starts a transient from a new
operating point. Under KLU the one at code 48 failed in gmin and source
stepping, and ngspice went on from the transient operating point that it
falls back on, a different state. The same deck with only codes 48 and 40
gave 120.0 mV under KLU and 63.5 mV on the sparse solver, with no failed
stepping; nodesets on the SR latches gave 85.0 mV and still failed.

## 3. Fix

`benches/crossed.py` runs `slicer_trim` on the sparse solver, and a log
that holds a failed source stepping fails the run. At tt, ss and ff no
stepping failed and the trips rise with the code (`/work/runs/s22/trim_final2`).
Tests in `tests/test_crossed.py` check both.

## 4. Run

The three variants of the ff deck in `/work/runs/s22/sttest`, by hand.

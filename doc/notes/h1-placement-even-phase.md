# lane: placed h1 past two data steps in the even phase at ff

## 1. Failure

In the sign-off run of commit 47b2b78 the lane bench measured h1 on its own
summer output at 6.16 mV in the even phase and 7.56 mV in the odd phase at
ff, where the trained thresholds place 8.97 mV in both. The even phase
misses by 2.19 data steps against the two allowed. At tt, ss and ss with
`wload = 2` both phases lie within 1.77 steps.

## 2. Cause

The placed h1 follows the model: the logic forms it from the error slicer's
levels on the model, through the error trip table and a GAIN_K within 6% of
the trims' ratio. The model's phases are alike and its h1 is 8.97 mV. On
transistors the even phase's h1 lies 1.2 to 1.7 mV below the odd phase's at
every corner (tt 5.75 and 6.97, ss 12.84 and 14.48, ff 6.16 and 7.56 mV),
and both lie below the model's. What makes the phases differ on transistors
was not run down.

## 3. Fix

None yet. The miss stands in `signoff/pending` as `h1_placement`.

## 4. Run

The lane bench of the sign-off run of `.ci/run` on a clean clone of commit
47b2b78 at tt, ss, ff and ss with `wload = 2`.

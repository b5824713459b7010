# trim_dac: checks that the wider range broke in the sign-off run

## 1. Failure

The sign-off run of `.ci/run` on a clean clone of commit 8b0250c, the first
with the 9 kohm trim DAC, ended SIGNOFF FAIL with the offset rows met:
the model's fit at ss (and the lane at ss with `wload = 2`, which fits the
model first) stopped with "data trim step 3.429 mV is not a trim step"; the
logic bench's case `saturating_offset` calibrated (state 3, cause 0) where it
expects cause 4; and every lane command reached its 100-minute limit.

## 2. Cause

The slicer fit refused data steps above 3 mV, a bound set for the 5 kohm
loads. The case put +-150 mV on two data slicers to push them past the trim
range, which is now about 180 mV at tt. The offset bench now runs two seeds
at a time, so the four offset runs held eight cores beside the four lanes
for 70 to 85 minutes, and the lanes ran slower than their limit allowed.

## 3. Fix

The fit's bounds are 7 mV (data) and 14 mV (error), about twice the
largest step of the 9 kohm loads, with a test; the case puts +-250 mV on its
slicers; the lane and offset commands have 150 minutes each. A run by hand
of the model at ss (commit 6c99f40), of the lanes at ss and ss with
`wload = 2` and of the logic bench (commit e987a84) passed; the whole of
`.ci/run` has not been run on these fixes.

## 4. Run

Sign-off run of 8b0250c; runs by hand of `benches/model.py`,
`benches/lane.py` and `benches/logic.py`.

# offset bench: trip line beyond measured points close in level

## 1. Failure

With the 1.5 mV trim step, seed 3 at tt calibrated in the first two passes
of the offset bench and then ended in the third on cause 3 (line busy),
after retrying until CAL's time-out, so its residual stood at 42.6 mV
(run by hand of `benches/offset.py` at tt on the slicer with a trim gain of
1 and the former trim DAC).

On the final cells (the trim DAC's p mirror at 8 fins and 15 kohm), seed 21
at ss with `wload = 2` ended the same way in the fourth pass, with slicer ob
at code −4 and a residual of −4.95 mV (run by hand of `benches/offset.py`).

## 2. Cause

Slicer ob was measured at code 8 in the first pass and at code 7 in the
second. Its trim levels at codes 7 and 8 lay 0.08 mV apart, because that
seed's first segment was 0.95 LSB short of the three binary cells, so both
trips came out the same at the loop's resolution of 0.084 mV. The trip line
beyond code 8 follows the line through its last two measured points, and
ran flat. The busy test at code 12 then saw the same trip as code 8 and
failed on every retry. The transistors' trip at code 12 lies about 4 codes
above it.

In seed 21, slicer ob was measured at code 0 in the second pass and at code
−1 in the third, with the summer offset code one step apart. The two trips
came out 0.34 mV apart for 1.2 mV of trim level, since each carries the
summer table's error at its own offset code, and the line beyond code −1
ran at 0.29 of the trim gain. The busy test four codes below then fell
within the noise.

## 3. Fix

A measured point replaces every earlier point of its slicer whose trim level
lies within 0.5 mV of its own (`CLOSE_LEVEL` in `benches/offset.py`), so the
line beyond it follows the slope from the nearer points. Beyond a side's outermost point the line now runs on the chord
from code 0 to that point, or on the table's trim gain where the chord spans
less than 5 mV of trim level (`MIN_SPAN`). The tests
`test_a_point_replaces_an_earlier_one_at_nearly_its_level` and
`test_beyond_a_point_near_code_0_the_line_takes_the_table_gain` fail
without the fixes. With the first fix alone, the run of seed 3's netlists
calibrated all 30 seeds at tt with a worst residual of 2.07 mV. The runs
with both fixes are those of the sign-off run named in the README.

## 4. Run

`benches/offset.py` at tt with 30 seeds, run by hand before and after the
first fix on the same netlists, and at ss with `wload = 2` on the final
cells before the second.

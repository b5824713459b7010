# offset bench: a loop's start and its first decision

## 1. Failure

In the rework of the offset bench for its run time
(`offset-bench-run-time.md`), two forms of its residual loops moved the
figure's residuals.

1. A form whose loops counted the first decision after the operating point,
   and measured a changed code with a first step of 2.5 mV about the
   tables' value, put the residual of the odd data slicer B of seed 3 at tt
   (trim code +8, offset code +6) at −0.81 mV. The same slicer at the same
   codes and levels read −0.29 mV in the old bench and −0.16 mV in another
   run whose loop started 0.9 mV higher.
2. A form whose loops counted from the second decision and started a
   measurement after the first calibration at the tables' value, with a
   first step of 10 mV, ran 30 seeds at ss with `wload = 2`. At the 131
   slicers whose trim and offset codes matched the old bench's, the
   residuals measured after the first calibration agreed with the old
   bench's within 0.26 mV (0.012 mV on average), and those measured after a
   later calibration within 0.89 mV (0.13 to 0.27 mV on average). The
   worst slicer, the odd error slicer of seed 30 at trim code 12, read
   +5.55 mV against the old bench's +5.05 mV.

## 2. Cause

The first decision that a loop counts can go the wrong way near the trip.
After the operating point every node of the slicer starts fully reset, and
the first decision missed a trip 1.05 mV away. After one uncounted decision
the next still missed a trip 0.23 mV away, by the slicer's memory of the
decision before. A loop whose first step went the wrong way comes back at
most 0.22 first steps beyond its start (0.55 mV for 2.5 mV), and a trip
further out leaves it climbing one way to the end of its reach, short of the
trip. The following table gives the slicer of item 1 run by hand with each
start and loop, the levels of its final codes fixed.

| First decision | Start (mV) | First step (mV), decisions | First decision | Residual (mV) |
|---|---|---|---|---|
| after the operating point | −1.28 | 2.5, 7 | wrong | −0.81 |
| after the operating point | −1.28 | 2.5, 12 | wrong | −0.73 |
| after the operating point | −0.60 | 0.3, 10 | wrong | −0.54 |
| after the operating point | −0.40 | 2.5, 7 | wrong | −0.18 |
| after the operating point | 0 | 10, 9 | right | −0.18 |
| after the operating point | +0.50 | 2.5, 12 | right | −0.23 |
| after the operating point | 0 | 10, 14 | right | −0.24 |
| one period later | 0 | 10, 9 | wrong | −0.29 |

The loops that came back through the trip agree within 0.11 mV at tt. The
memory is larger at ss with `wload = 2` (`slicer-memory.md`), and there a
loop's end depends on the side from which it comes to the trip: the same
loop from the summer output and from the tables' value, which typically
lies within 1 mV of the trip, settled up to 0.89 mV apart.

## 3. Fix

Each loop counts from the second decision after the operating point, and
no loop starts with a step of less than 10 mV, so that a wrong first
decision leaves 2.2 mV of way back. Every residual loop starts at the
summer output, as the old bench's final loop did. The bench reads the
loop's level after every decision, and a loop that never turned after its
first decision runs again from where it ended with the next loop of its
ladder (a first step of 30 mV, then 110 mV). `loops_widened` counts those
runs.

## 4. Run

Scratch decks of `slicer_deck` in `benches/offset.py` for the slicer of
item 1 alone, with its draws and levels from a run by hand at tt on 4 seeds;
the 30-seed runs of the bench and of the old bench (commit ea2e376) at ss
with `wload = 2`.

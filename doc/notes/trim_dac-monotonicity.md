# trim_dac: not monotonic under device mismatch

## 1. Failure

The offset bench (`benches/offset.py`) at ss, run by hand on the schematic
netlists before the sign-off, with its first form of the table correction,
calibrated 26 of 30 seeds. Three seeds ended on cause 3 (line busy) with an
idle line and one on cause 4 (a trim at its end stop), and seeds that did
calibrate left residuals up to 12.2 mV. The trip tables that the bench
measured for those seeds showed trims whose trip falls as the code rises.
Over the 180 slicers of the 30 seeds, 108 transfers were not monotonic. The
step from code -1 to code 0 ranged from -6.0 to +9.0 trim steps (51 of them
below zero), and the worst step at a carry into bit 4 or bit 5 was -4.7
trim steps.

## 2. Cause

Every bit of the trim DAC has two binary-weighted current cells on one
mirror gate. The A cell always feeds the DAC's own side, and the B cell is
steered to the same side when its bit is set and to the opposite side when
it is clear, so the common mode stays constant. The sign bit then swaps the
two sides onto TRP and TRN. At code 0 every B cell feeds the opposite side,
so the output holds the difference of the summed A and B currents, and the
sign bit flips that difference. The jump at zero is twice the imbalance of
all twelve cells. With 10 mV on every device whatever its size, the 32-unit
cells carry the same relative error as the unit ones. Their degeneration
brings it to about 5% of their current, so a carry into bit 5 misses by up
to several units, and the imbalance at code 0 reaches several units too.

The successive approximation of `offset_cal` assumes a monotonic DAC. Where
the trip steps back, a search can end on either side of the gap, and the
busy test four codes away finds the slicer deciding the wrong way and
reports a busy line. Where the trip steps forward by several units, no code
brings the residual under half the gap.

## 3. Fix

Each current cell is now a pair whose A half sits on TRP and whose B half
sits on TRN while its code is clear. A set code moves both halves onto one
node, SIDE, which the sign switches put on TRP or TRN. Code 0 steers no
current through the sign switches, so its imbalance (the A halves against
the B halves) no longer changes sign with the sign bit, and each sign moves
one half of every cell: a positive code adds B halves to TRP, a negative
one A halves to TRN. The three lower bits stay binary (cells of 1, 2 and 4
half LSBs). The three upper bits drive seven thermometer segments of 8 half
LSBs through a static decoder in the cell (NOR3, NOR2, AOI21, OAI21, NAND2,
NAND3, with C5 as the fourth segment), so a rising code only ever adds a
segment and a carry into the segments exchanges at most 7 binary units for
one segment of 8. The nominal transfer is the same as before, 126 half LSBs
from code -63 to 63.

## 4. Run

Scratch transient runs of one trim DAC on a 10 uA diode at ss, every code
from -63 to 63 held 8 ns, with 10 mV drawn on every transistor for seeds 1
to 7 (the draws are not the same devices in the two forms):

| form | transfers not monotonic | smallest step (LSB) | largest step (LSB) | step from -1 to 0 (LSB) |
|---|---|---|---|---|
| binary, sign swap on all cells | 5 of 7 | -1.68 | 6.44 | -0.10 to 6.44 |
| pairs with a fixed zero, 7 segments | 0 of 7 | 0.04 | 2.46 | 0.96 to 1.18 |

The offset bench's figures with the new form are in the datasheet's
section 5.1.

# trim_dac: the fourth segment's home switches on an undriven net

## 1. Failure

In the offset bench runs by hand of the first segmented trim DAC (tt, ss,
ff and ss with wload 2, 30 seeds each), the trim tables of most slicers
stepped back where the code reached 32 or -31, by up to 3.2 trim steps on
the error slicers, and the error slicers' residuals after calibration
spread wider than the data slicers'. The cell currents that the bench reads
at code 0 put both halves of the fourth segment at 0.15 to 0.18 V on their
degeneration resistors, where every other 8-fin cell sat near 0.25 V
(seed 17 at ss with wload 2).

## 2. Cause

The decoder makes no fourth segment line: C5 is that line. The schematic
drew the fourth segment's home switches on a net T4 and its moving switches
on T4B, the output of an inverter on C5, but never joined T4 to C5. T4 had
only gates and a wire capacitor on it, so its level was whatever the run
left there, and the home switches of that segment were half on: at code 0
the segment carried too little current, and from code 32 up its current
was shared between home and SIDE.

## 3. Fix

The fourth segment's switches take C5 and C5B directly, so there is no T4
net. The bench's table of each cell's control (read from the netlist) now
names C5 for that segment, whose rule (bit 5 of the magnitude) is the
segment count of 4 or more.

## 4. Run

Offset bench (`benches/offset.py`) by hand at tt, ss, ff and ss with
`wload = 2` on that form of the DAC; the printed probes of the static run.

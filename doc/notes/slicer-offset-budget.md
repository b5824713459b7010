# slicer: offset under mismatch far above the planned 15 mV

## 1. Failure

The offset bench's slicer runs, which find each slicer's trip with its
trim DAC at code 0, gave trips of 46 to 56 mV rms over the 60 data and 60
error slicers of 30 seeds at ss with 1.5 times the wire load (run by hand
of `make wire-load`, before the segmented trim DAC), up to 133 mV, where
the architecture's offset budget plans about 15 mV for a slicer. With the
summer's offset code taking out the mean of each phase's two data slicers,
each data trim must still carry half the difference of two such trips, and
the error trim the whole of its own; a trim DAC whose range at the slicer
input is about 88 mV at ff and 110 mV at tt ends at its end stop for a
share of the seeds.

## 2. Cause

A scratch run of the offset bench's slicer deck at tt (each of the six
slicers with +10 mV `delvtrand` on one device, trims balanced at 0.665 V,
input common mode 0.50 V) moved the trip by:

| device | role | trip per 10 mV |
|---|---|---|
| N7, N8 | latch n pair | -30.0, +29.9 mV |
| N5, N6 | trim pair | -17.9, +17.9 mV |
| N2, N3 | input pair | -10.0, +10.0 mV |
| NP1, NP2 | latch p pair | +3.1, -3.1 mV |
| NP3, NP4 | output precharge | -0.8, +0.8 mV |
| all others | | 0.4 mV or less |

The root sum of squares is 51.5 mV for 10 mV on every device. The latch's
n pair counts three times its threshold at the input, because the trim
pair (8 fins on a 12-fin tail) carries twice the current of the input pair
and drains the X nodes before the input has built much of a difference
there; the trim pair counts 1.8 times its own threshold, which is its trim
gain. The mismatch model draws 10 mV on a device whatever its size, so
wider devices do not reduce it; only the share of the X nodes' difference
that the input builds does.

The trim DAC's own range varies too. In scratch runs of one trim DAC at tt
with +10 mV on one device, the full scale moved by +11.6% (N1, the
reference), -15.5% (NP1), +18.1% (NP0) and -6.0% (N2), 27% rms in all; a
cell's own device moves only its cell.

## 3. Fix

The slicer is left as it is in this version. The trim DAC's range grows
instead, so that it covers the offsets that the slicer has: 20 kohm in the
sources of the p mirror (NP1, NP0) brings the full scale's spread to 16%
rms (scratch runs at tt with +10 mV on one mirror device: +11.9% N1, -5.4%
NP1, +6.0% NP0, -6.9% N2), and 9 kohm loads instead of 5 kohm give 1.62
times the range at every corner: 92.9, 104.3 and 83.4 mV at the data DAC's
full code and 134.8, 146.6 and 121.1 mV at the error DAC's at tt, ss and
ff (at the DAC's output), still monotonic, with TRP at 0.52 V at the
error DAC's full code at ss. The trim step at the slicer input grows with
it, to about 2.7 mV (data) and 5.8 mV (error) at tt. Replaying the
logic's calibration on the corrected tables of the offset bench runs by
hand with the form of section 1 of `trim_dac-segment-four.md`, each trim
table's range scaled by 1.62 and its spread about the median cut to 16%,
calibrated 30 of 30 seeds at tt and 26 at ff, where the tables as measured
calibrated 20 and 14 (those tables came from slicer runs at a 2 ps step,
`offset-bench-time-step.md`). In the sign-off run of commit 8b0250c, with
the segment fixed, this range and 1 ps slicer runs, every seed calibrated
at tt, ss and ff and the worst residual was 3.76, 3.87 and 4.35 mV. A slicer with less offset needs the
input pair to build more of the X nodes' difference than the latch pair's
threshold, which a weaker trim pair gives only at a wider DAC swing than
the supply leaves.

The slicer was later redesigned so that its input pair builds most of the
X nodes' difference, and the trim DAC's data step at the slicer input
returned to 1.5 mV at tt (`slicer-trim-pair-current.md`).

## 4. Run

Scratch runs: the offset bench's slicer deck (`benches/offset.py`,
`slicer_deck`) with one device drawn per slicer, and transient runs of one
trim DAC at code 63 with one device drawn.

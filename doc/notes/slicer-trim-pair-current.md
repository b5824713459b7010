# slicer: trim pair current set the latch's share of the offset

## 1. Failure

The slicer with a 4-fin input pair on a 6-fin tail, an 8-fin trim pair on a
12-fin tail and a 2-fin latch n pair trips 49.7 mV rms off for 10 mV on
every device (`tools/slicer_sensitivity.py` at tt, run by hand on commit
ea7ee7f). The latch n pair counts 2.8 times its threshold at the input and
the trim pair 1.9 times. The data trim step at the slicer input is then
2.85 mV at tt, where 1.5 mV is specified.

## 2. Cause

Each trim device's threshold counts at the input exactly as much as a trim
voltage does, so the trim pair's share is the trim gain. The latch n pair's
share is the inverse of the gain with which the input pair builds the X
nodes' difference before the latch n pair conducts. That gain is the input
pair's gm times the X nodes' fall, divided by the whole current that
discharges them, and the trim pair's tail drew twice the input tail's
current. With the trim pair's tail gated off the latch n pair counted 0.82
times its threshold (variant d below), and with the trim pair replaced by a
PMOS pair that carries no current at the trim DAC's levels near VDD it
counted 0.36 times (variant p1), 15.1 mV rms in all.

## 3. Fix

The trim DAC's output stays near VDD, so its full scale is limited to about
200 mV before its current cells lose their drain voltage
(`trim_dac-headroom.md`). The error slicer needs about 3.2 mV a code at its
input to hold the data level and its own offset within 63 codes, so its trim
gain must stay near 1. The trim pair therefore keeps a gain of about 1, but
draws it at low overdrive from 16 fins on a 3-fin tail, and the input pair
works at low overdrive too (8 fins on a 4-fin tail). The latch n pair went to 6 fins, which regenerates faster
on the larger X nodes. The following table lists the variants that were run,
each with the fins of input tail, input pair, trim tail, trim pair and latch
n pair, the slicer's offset for 10 mV on every device, the latch n pair's and
trim pair's trip move per 10 mV, and the data and error trim steps at the
slicer input at code ±1 on the present trim DAC and bias.

| Variant | Fins | Offset (mV rms) | N7 (mV) | N5 (mV) | Data step (mV) | Error step (mV) |
|---|---|---|---|---|---|---|
| former | 6, 4, 12, 8, 2 | 49.7 | −27.7 | −19.0 | 2.84 | |
| d | 6, 4, off, 8, 2 | 18.5 | −8.2 | +2.1 | 0.32 | |
| p1 | 6, 6, PMOS 2, PMOS 2, 4 | 15.1 | −3.6 | 0.0 | 0.01 | |
| h | 8, 6, 4, 3, 4 | 19.3 | −8.2 | −4.4 | 0.67 | |
| y1 | 4, 8, 2, 12, 4 | 20.3 | −8.1 | −6.4 | 0.95 | |
| z6 | 4, 8, 2, 24, 4 | 22.0 | −9.4 | −7.2 | 1.11 | 2.22 |
| a5 | 4, 12, 3, 24, 4 | 22.9 | −9.2 | −8.8 | 1.32 | 2.68 |
| p | 8, 6, 8, 6, 4 | 26.6 | −12.9 | −9.2 | 1.37 | |
| z1 | 4, 8, 3, 16, 4 | 24.4 | −10.3 | −9.6 | 1.47 | 2.89 |
| a4 | 4, 8, 3, 16, 6 | 24.3 | −10.0 | −9.7 | 1.47 | 2.93 |

Variant a4 was built first. Its 3-fin trim tail then held the error trim
at about 116 mV, and the trim pair went to 6 fins on a 6-fin tail, at
25.1 mV rms (`slicer-trim-range.md`). With a4 the slicer's offset fell from
49.7 to 24.3 mV rms, above the 20 mV aimed at, because a trim gain of 1 brings 14 mV rms of its own and the latch n
pair stays near 1 at that trim current. The error trim step of 2.93 mV at
tt was too small for the error slicer (`trim_dac-error-range.md`).

A trim that injects its current into the X nodes, with no current at code
0, leaves about 15 mV rms: with the trim pair taken out, an 8-fin input
pair on a 4-fin tail and 2 uA from XN to ground, the offset was 14.8 mV rms
and the trip moved by 5.6 mV (variant i2, 6.4 mV with a 6-fin pair on a
6-fin tail). At the error slicer's step of about 3.5 mV each code would
then need about 1.1 uA into an X node at tt, about 70 uA at full scale,
which is 48 uW against the trim DAC's 30 uW. That trim was therefore not
built.

## 4. Run

`tools/slicer_sensitivity.py` at tt on scratch netlists of each variant (the
built slicer's netlist with the fins changed, or with the trim pair and its
tail taken out and a current source added from XN to ground), run by hand
with the trim DAC and `rx_bias` of commit ea7ee7f. The built slicer's table
at tt, ss and ff, on the present trim DAC and bias, is in section 4.4 of the
datasheet.

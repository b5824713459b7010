# slicer: error trim held at 116 mV by a weak trim tail

## 1. Failure

With the trim pair at 16 fins on a 3-fin tail, the error slicer's trip at
error codes 32, 48 and 63 was 101.8, 116.0 and 116.1 mV at tt, and at most
110 to 128 mV at every corner, where the error slicer needs its data level
of about 130 mV plus its own offset. The data trip at code 63 was 81.0 mV
at tt and 71.5 mV at ff, against the ±95 mV of a 7-bit DAC at 1.5 mV. The
model's fit measures the error step at codes ±6 only, so it gave 4.05 mV a
code at tt and did not show the limit.

## 2. Cause

A trim pair can move the X nodes' discharge by at most its own tail current,
so the trim at the input ends near that current over the input pair's gm,
whatever the DAC swing. A 3-fin tail at low overdrive gave the small trim
current that kept the offset down, and with it this limit.

## 3. Fix

The trim pair went to 6 fins on a 6-fin tail. Its gain about code 0 stays
near 1, its tail current covers the error slicer's range, and the slicer's
offset for 10 mV on every device rises from 24.3 to 25.1 mV rms at tt. The
following table lists the variants run at tt, each with the fins of input
tail, input pair, trim tail, trim pair and latch n pair, and the trip at
codes 32 and 63 of the data DAC and at code 32 of the error DAC. A trip of
more than 1 V means that the slicer no longer trips within the loops' reach,
so the trim there exceeds any input.

| Variant | Fins | Offset (mV rms) | Data step (mV) | Data at 32 / 63 (mV) | Error at 32 / 40 (mV) |
|---|---|---|---|---|---|
| former | 4, 8, 3, 16, 6 | 24.3 | 1.53 | 46.6 / 81.0 | 101.9 / 111.9 |
| H | 4, 8, 6, 4, 6 | 22.2 | 1.16 | 37.7 / 76.3 | 98.1 / 129.1 |
| I | 4, 8, 5, 6, 6 | 23.6 | 1.42 | 45.1 / 91.3 | 121.6 / 163.9 |
| G | 4, 8, 8, 4, 6 | 24.1 | 1.32 | 43.0 / 89.9 | 117.9 / 168.6 |
| F, built | 4, 8, 6, 6, 6 | 25.1 | 1.53 | 49.9 / 105.1 | 145.2 / 234.8 |
| A | 4, 8, 6, 8, 6 | 27.4 | 1.78 | 59.4 / 129.9 |  |

The error trim of the built slicer grows faster than linear beyond about
code 32, where the trim pair takes most of its tail current. Its step there
is about 10 mV a code, coarser than the 3.8 mV about code 0 that the model
fits. The data trim stays within 10% of linear up to code 40.

## 4. Run

`tools/slicer_sensitivity.py` and a scratch run of the offset bench's
tracking loop on the data and error trim DACs at codes 0 to 63 (the trim
levels of the offset bench's trim deck without mismatch), at tt on scratch
netlists of each variant, run by hand on the cells of commit 1a905e0 with
the trim pair changed. The built slicer's figures at tt, ss and ff are in
section 4.4 of the datasheet.

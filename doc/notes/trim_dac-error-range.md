# trim_dac: error step held back by the p mirror's degeneration

## 1. Failure

With the slicer's trim gain brought down to about 1, the error trim step at
the slicer input was 2.93, 3.17 and 3.37 mV at tt, ss and ff
(`tools/slicer_sensitivity.py`, runs by hand). In the offset bench at ss
the error slicers needed up to 25 codes for their own offset, and the
trained lane's error slicer sits at code 39 for the data level (model bench
run by hand at ss), so the worst seed would have needed 64 of 63 codes.

## 2. Cause

The trim DAC mirrors NB_ERR through a 4-fin p diode with 20 kohm in its
source. At the error line's current the resistor drops about 0.23 V and the
diode's gate leaves the reference device N1 with almost no drain voltage,
so the DAC's current stops following its bias. NB_ERR's mirror in `rx_bias`
at 20 and 26 fins instead of 14 raised the error step at ss by 1% and 2%
only.

## 3. Fix

The p mirror (NP1, NP0) went to 8 fins with 15 kohm, and NB_ERR's mirror in
`rx_bias` to 26 fins. At ss the error step became 3.86 mV at the slicer
input and the data step 1.78 mV (1.72 before), and the error DAC's output
at full code stays 0.44 V or higher with its step at code 63 equal to its
step at code 1. In the offset bench at ss all 30 seeds calibrated, the
error trims needed up to 19 codes, and the spread of the data DAC's step
over the seeds went from 11.6% to 12.7% rms, from the lighter
degeneration.

## 4. Run

`tools/slicer_sensitivity.py` and the offset bench's trim deck at ss on
scratch netlists, and `benches/offset.py` at ss with 30 seeds on the
changed trim DAC and bias, run by hand before the change was made in the
schematics.

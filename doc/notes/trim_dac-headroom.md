# trim_dac: error step compressed at the top codes

## 1. Failure

With the first trim pair (4 fins on a 6-fin tail) the error slicer needed about 5.7 mV of trim voltage per code. On the error bias line the DAC output then fell to 0.47 V at code 63, the sign switches (2 fins) saturated and the current sources were left with no drain voltage. The DAC step fell from 4.6 mV at code 1 to 3.6 mV on average and the supply current dropped from 41 to 36 uA.

## 2. Cause

The trim voltage per code and the drop of the DAC common mode both scale with the load resistor times the LSB current, so a weak trim pair pulls the whole DAC output down towards the current sources.

## 3. Fix

The trim pair went to 8 fins on a 12-fin tail, which needs about one millivolt of trim voltage per code, and the sign switches went to 4 fins. The DAC output now stays above 0.57 V at every code and corner on NB_ERR at 8 uA per fin.

## 4. Run

Scratch DC sweep of the trim DAC at tt with the bias diode at 13.5 uA per fin, then the slicer_trim bench at tt.

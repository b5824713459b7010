# model: error trim table below the bench by a slow shared clock edge

## 1. Failure

The model's first error trip table lay 1.7 / 2.5 / 3.4% below
`benches/blocks/slicer_trim.sp` at codes 16 / 32 / 40 at tt and up to 4.5%
below at ff, close to the 5% that the model must hold.

## 2. Cause

The table deck hung the clock drivers of all ten slicers on one 4-fin first
inverter, where the bench drives two. The slower clock edge changes how long
the trim pair, at the trim DAC's higher common mode, conducts against the
input pair, and with it the trim gain. The trim DACs' Thevenin form was not
the cause: the same deck with a real `trim_dac_err` for each code gave the
same trips within 0.1 mV.

## 3. Fix

Each slicer of the table deck has its own clock chain. The table then lies
0.6 to 1.4% below the bench at codes 16, 32 and 40 at tt, ss and ff, at
either input common mode (datasheet section 6.1).

## 4. Run

`model.slicer.error_table` run by hand at each corner in
`/work/runs/s22/table` (folders f, g and h for the shared chain, the real
DACs and the own chains).

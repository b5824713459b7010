# benches: the bit rate fixed at 14 Gb/s in the training and the pulse

## 1. Failure

Setting the lane benches to 16 Gb/s through `LANE_BIT_RATE` moved the
clocks and the run sizing, but three parts kept 14 Gb/s: the cocotb bench
that trains `rx_ctrl` on the model ran its word clock CK1G75 at 4000 ps per
seven cycles, `model/path.py` built its pulses with the 1/14e9 width that
`measure/channel.py` takes by default, and its input noise band ended at a
fixed 7 GHz.

## 2. Cause

Each was written with a 14 Gb/s literal where the rate should have been
read. The adaptation time in µs would have been timed at the wrong rate, and
the model's pulse would have been 14% too narrow at 16 Gb/s.

## 3. Fix

The word clock is 8 UI, as an exact fraction of picoseconds at the rate; the
pulses pass `width=UI`; the noise band is half the bit rate; and the CTLE's
fitted peaking is read at half the bit rate. `tests/test_bit_rate.py` checks
each at 14, 15 and 16 Gb/s. `measure/channel.py` and `model/published.py`,
which only run at 14 Gb/s, keep the default, and `tools/plot_bathtub.py`
plots 14 Gb/s records.

## 4. Run

`benches/lane16.py` at tt by hand (`/work/runs/s23/rate/lane16`): 0 errors in
416 bits.

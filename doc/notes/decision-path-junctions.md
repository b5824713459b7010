# Decision path: demux capture past the even hold with junctions

## 1. Failure

When every transistor got its source and drain junctions from its fin count,
the decision path lost its timing at ss. The block benches and the lane at ss
gave the figures in the following table, against zero errors before.

| Bench, corner | Figure | Without junctions | With junctions |
|---|---|---|---|
| `demux.sp`, ss | Bit errors of 128 | 0 | 58 |
| `demux.sp`, ss | CK2 rise / fall after CK0 (ps) | 80.5 / 63.6 | 104.7 / 83.5 |
| `mux_hold.sp`, ss | Odd decision errors at 160 ps / 175 ps | 0 / 0 | 4 / 2 |
| `mux_hold.sp`, ss | Odd Y at the 160 ps capture (V) | 0.548 | 0.221 |
| `mux_hold.sp`, ss | Y valid / held after the sampling edge (ps) | 85 / 228 | 110.7 / 253.6 |
| `slicer_trim.sp`, tt | Clock to output at 10 mV (ps) | 25.6 | 33.9 |
| Lane, ss | Bit errors of 416 | 0 | 6 |

Every lane error was an even 0 read as the next even bit, a 1, while the eye
at the summer output was about 240 mV open.

## 2. Cause

Two edges moved against the held mux outputs.

The CK2 edges of `clk_div` come from the divide-by-2 slave through five
1-fin delay inverters and a 3-fin driver. The load of a 1-fin inverter is
mostly its own drains and the next gate, so the junctions slowed every stage,
and the CK2 rise moved 24 ps later at ss. The rising-edge capture then came
247.6 ps after the even sample of its bit, while the even Y already moved to
the next bit 235 ps after that sample whenever it rose (21 ps after the CK0
fall). That is the lane's failure.

In `sel_mux` the select crossed five stages from SEL to PICK_A and took 48 ps
at ss. After a change of select, PICK_A arrived 2 ps before the CK fall and
the mux node 21 ps after it, so Y fell 38 ps after its CK fall instead of
21 ps. This moved the late edge of the decision window by 18 ps.

The slicer's clock to output grew as well, but the selected candidate still
settles at the SR latch output 53 ps after the sample, 18 ps before the hold
latch opens, so the slicer was left as it is.

## 3. Fix

The changes are listed in the following table.

| Cell | Change | Reason |
|---|---|---|
| `clk_div` | Two of the five CK2 delay inverters removed, the last one 1 fin (was 2/1) | CK2 rise and fall back to 83.6 ps and 71.1 ps at ss |
| `sel_mux` | The two force NAND gates and the select inverter replaced by one OAI21 driven by SELECT_B, 8-fin p-channel and 6-fin n-channel stacks | Two stages fewer from SEL to PICK_A |
| `sel_mux` | Select latch 5 fins (was 3), PICK_B inverter 4 fins (was 3), select latch inverter 1 fin (was 2), FM inverter removed | SEL to PICK_A in 26 ps at ss, 24 ps before the CK fall |

The logic of the force inputs is unchanged. FP forces A, FM forces B, and FP
wins when both are set. Y now changes 20 ps to 22 ps after its own CK fall at
ss in both directions, with or without a change of select.

A last delay stage of 1/2 fins brought the CK2 rise within 6 ps of the fall
(78.8 ps and 73.3 ps at ss), but the operating point of `clk_buf.sp` then
failed at ff in gmin and source stepping. The lane runs the same deck, so the
stage stays at 1 fin and the rise stays 12.5 ps behind the fall at ss.

## 4. Benches

`mux_hold.sp` read the decisions at a fixed instant 160 ps after the even
sample. The odd Y can't change before its own CK falls, 143 ps after the even
sample, plus the clock to Y of the hold latch, so that instant sat at the very
start of the window and no longer matched the demux, which captures on the
CK2 edge after the next CK0 rise. The bench now holds `clk_div` and four
`demux4` as in the lane, reads every decision at its CK2 edge, and prints the
capture edges and the margins `capture_setup_ps` (odd Y valid before the
earlier edge) and `capture_hold_ps` (even Y held past the later edge). The
fixed 150 ps and 175 ps reads stay as early checks.

`demux.sp` changed its decision streams 75 ps after the CK0 edge at every
corner, earlier than the mux at any corner. The streams now change at the
mux's own time for the corner: 93 ps at ss, 84 ps at tt and 80 ps at ff.

## 5. Results

The block figures after the fix are listed in the following table. The
`demux.sp` rows at tt and ff and the `mux_hold.sp` rows at tt were taken with
the last CK2 delay stage at 1/2 fins, which moves the CK2 edges by under 5 ps
against the final 1-fin stage (section 3).

| Figure | ss | tt | ff |
|---|---|---|---|
| `demux.sp` bit errors of 128 | 0 | 0 | 0 |
| CK2 rise / fall after CK0, `demux.sp` (ps) | 83.6 / 71.1 | 56.6 / 53.2 | 43.7 / 41.9 |
| `mux_hold.sp` decision errors, even / odd / odd at 175 ps | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| Y valid after the sampling edge (ps) | 92.8 | 86.0 | 83.1 |
| Y held after the sampling edge (ps) | 235.6 | 228.8 | 225.9 |
| Capture edges after the even sample (ps) | 229.0 / 216.3 | 200.3 / 197.2 | 189.5 / 183.7 |
| Odd Y valid before the earlier edge (ps) | 52.1 | 39.8 | 29.2 |
| Even Y held past the later edge (ps) | 6.7 | 28.5 | 36.4 |
| `clk_buf.sp` insertion delay (ps) | 34.0 | 26.4 | 21.4 |

The capture flops of `demux4` sample before their edge, because the 1-fin
master input needs time to turn the master node. A scratch deck that toggles
the data of twelve demux4 at 10 ps steps after the CK0 rise, on copies of the
lane's CK2 and CK4, placed that instant 18 ps to 28 ps before the CK2 rise and
22 ps to 32 ps before the CK2 fall at ss, and 3 ps to 13 ps and 11 ps to 21 ps
at ff. Against the flops' own instants, the odd Y is therefore valid 20 ps to
30 ps before the capture at ss and 8 ps to 18 ps at ff, and the even Y holds
25 ps to 35 ps past it at ss and over 40 ps at ff. Note that the CK2 lag
scales with the corner about twice as much as the window, which is set by the
CK0 and CK180 falls, so the setup side is the smaller one at ff and the hold
side at ss.

The larger select latch adds clock load, so the insertion delay of `clk_buf`
grew by about 1 ps at ss (33.0 ps in the lane before the fix).

## 6. Runs

`demux.sp` and `mux_hold.sp` at ss, tt and ff, `clk_buf.sp` at ss, tt and ff
(and at ff with the 1/2-fin stage, where the operating point failed),
scratch copies of `mux_hold.sp` with the mux nodes written out, a scratch
divider deck with six sizings of the CK2 delay side by side at ss and ff, the
aperture deck above at ss and ff, and the lane at ss with the stand-in codes.

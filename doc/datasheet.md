# Bantra receiver lane datasheet

## 1. Design

Bantra is a 14 Gb/s NRZ receiver lane on the ASAP7 low-threshold FinFET
models at 0.70 V ±5% and 0 to 105 °C. The pads are terminated in 50 Ω per leg
to a common mode of 0.72 VDD. A single source-degenerated CTLE stage drives
two resistively loaded summers, one for each half-rate phase. Each summer
carries a current DAC for the second DFE tap, fed directly from its own
phase's decision two bits earlier, and a pair of the same DACs for the offset
of CTLE and summer.

The first tap is loop-unrolled. Each phase has two StrongARM data slicers
whose trim DACs hold them at +h1 and −h1, and a selection mux that picks one
of them with the other phase's held decision. An error slicer at the data
level feeds the adaptation logic. SR latches hold each decision, and a 1:4
demux of transistors brings each phase's data and error streams to 1.75 GHz.
The synthesised 1:2 stage `rx_deser2` forms 16-bit data and error words at
875 MHz.

Every figure in this datasheet names the run that made it and comes from the
schematic netlists (no layout exists, and nothing analog is drawn on this
kit). No figure comes from the model, which is not built yet.

## 2. Ports

The ports of `rx_lane` are listed in the following table. Codes are static
levels from the register block, in sign-magnitude form with the sign bit
first.

| Port | Direction | Function |
|---|---|---|
| RXP, RXN | in | line input, 50 Ω per leg to the internal common mode |
| CKP, CKN | in | differential 7 GHz clock, AC coupled inside `clk_buf` |
| IREF | in | 25 µA reference current, sunk by the lane |
| VDD, VSS | supply | 0.70 V core supply |
| TRIM_EA, TRIM_EB, TRIM_EE [6:0] | in | even phase trim codes: +h1 slicer, −h1 slicer, error slicer |
| TRIM_OA, TRIM_OB, TRIM_OE [6:0] | in | odd phase trim codes |
| H2_E, H2_O [5:0] | in | second-tap codes of the even and odd summers |
| OS_E, OS_O [5:0] | in | summer offset codes |
| FP, FM | in | force the muxes to the +h1 (FP) or −h1 (FM) slicer for calibration |
| DOUT[7:0] | out | data at 1.75 GHz, DOUT[0] earliest; even bits on even indices |
| EOUT[7:0] | out | error decisions at 1.75 GHz, same order |
| CK1G75 | out | 1.75 GHz clock; DOUT and EOUT change after its rising edge |

## 3. Operation

### 3.1 Clocks and timing

The even phase samples on the rising edge of CK0 and the odd phase on the
rising edge of CK180, one UI (71.4 ps) later. The mux of each phase holds its
select in a latch that is transparent while its own clock is high, so it
takes the other phase's decision of the previous bit and keeps it while that
phase resolves the next one. The mux output then passes a hold latch that is
transparent while its own clock is low. The decision of bit n is therefore
held from about one clock fall to the next, well past the next same-phase
sample, and both the second-tap DAC and the demux see it through that window.

The demux of both phases captures on CK2 edges that come one divider delay
after a rising edge of CK0, inside the window where both phases' held
decisions are valid. DOUT and EOUT leave the demux after the rising edge of
CK1G75, and `rx_deser2` captures them on its falling edge, half a period
later, so that no corner can race the two.

### 3.2 Calibration rules

The following rules bind the offset calibration logic, which is not built
yet.

1. The summer offset search sets the summer code to the mean trip point of
   the two data slicers. No busy test follows it, because the two slicers
   may trip far apart and one of them would then never flip.
2. After each slicer search, 64 decisions at the slicer's own code ±4 LSB
   must give at most 2 and at least 62 ones, or the cause is "line busy".
3. A summer code at its end stop passes the remainder on to the slicer
   DACs. Calibration fails only on a saturated slicer code or a busy line.
4. Calibration starts only after the host has set the register bit that
   confirms differential zero on the line. The busy test cannot detect a
   constant level or a 1010 pattern, because each phase then sees the same
   level every time.

## 4. Blocks

The block figures below come from the block benches on the schematic
netlists. The run that made each table is named above it. The sign-off rows
(`ctle_peaking`, `return_loss`) are re-run by `signoff run` at every corner.

### 4.1 Termination and bias

`rx_term` has 50 Ω (times `rfac`) per leg to VCM and 200 fF per leg for pad
and ESD. VCM comes from a 2.8 kΩ and 7.2 kΩ divider with 2 pF of decap.
`rx_bias` sinks IREF in a 5-fin diode, so NB_CTLE, NB_SUM and NB_DAC are the
gate voltage of a diode at 5 µA per fin, each through 10 kΩ and 2 pF. NB_ERR
comes from a 1-fin diode fed by a PMOS mirror at 7/3 of that density, for
the error slicer's trim DAC.

The figures are listed in the following table (`benches/termination.sp`
through `signoff sim`, and operating points of the block benches).

| Figure | tt | ss | ff |
|---|---|---|---|
| Differential return loss, worst 10 MHz to 7 GHz (dB) | 12.90 | 11.31 | 13.81 |
| rx_term current (µA) | 70 | 58 | 87 |
| rx_bias current, IREF included (µA) | 42 | 42 | 43 |

### 4.2 CTLE

The CTLE is an NMOS pair of 240 fins per side with split tails of 217 fins
(1.0 mA each), degenerated by 470 Ω in parallel with 220 fF and loaded by
135 Ω. Its degeneration factor 1 + gm·Rs/2 is 4.7 at tt, 4.2 at ss and 4.7 at
ff. Peaking is lowest at ss rather than ff, because the tails' output
resistance falls at ss.

The figures are listed in the following table (`benches/ctle.sp` through
`signoff sim`, loaded by two summers; zero and poles from a fit of its AC
data).

| Figure | tt | ss | ff |
|---|---|---|---|
| Peaking at 7 GHz over DC (dB) | 8.83 | 7.95 | 8.18 |
| DC gain (dB) | −5.88 | −5.10 | −6.31 |
| Zero / first pole (GHz) | 1.84 / 7.07 | 1.74 / 5.40 | 2.26 / 9.16 |
| Output common mode (V) | 0.565 | 0.518 | 0.617 |
| Current (mA) | 1.99 | 1.89 | 2.06 |

### 4.3 Summer and tap DACs

Each summer is an NMOS pair of 160 fins per side on a 208-fin tail (1.0 mA),
loaded by 214 Ω. Its outputs are the summing nodes of three `tap_dac` cells:
one for the second tap and two in parallel on the same code for the offset.
A `tap_dac` steers binary half-cells of 3.75 µA units so that its total
current does not depend on the code or on D. With S5 low and D high it lowers
V(OUTP) − V(OUTN) by the magnitude times one LSB.

The figures are listed in the following table (`benches/blocks/summer_dac.sp`).

| Figure | tt | ss | ff |
|---|---|---|---|
| Gain | 1.80 | 1.57 | 1.81 |
| Output common mode, every DAC current on (V) | 0.518 | 0.458 | 0.578 |
| Second-tap LSB (mV) | 1.509 | 1.726 | 1.267 |
| Offset LSB, two cells (mV) | 3.015 | 3.437 | 2.534 |
| Second-tap settling to 95%, driven by `sel_mux` (ps) | 29.9 | 33.6 | 26.0 |
| Power of one summer with its three DACs (mW) | 1.19 | 1.12 | 1.27 |

The second-tap settling misses its 25 ps budget because YB of `sel_mux` is an
inverter behind Y. It still settles 30 ps before the next same-phase sample
at ss. The two summers with their DACs draw 2.38 mW at tt against the 2.1 mW
budget, because a DAC steered about a constant common-mode current draws all
its LSB currents at every code.

### 4.4 Slicers and trim DACs

The slicer is a StrongARM latch with a 4-fin input pair on a 6-fin tail and
an 8-fin trim pair on a tail of its own, which keeps the trim gain within 4%
over an input common mode of 0.45 to 0.55 V. Two inverters on each output
isolate it from the SR latch. The trim DAC is a constant common-mode
sign-magnitude current DAC into 5 kΩ loads.

The figures are listed in the following table (`benches/blocks/slicer_trim.sp`).

| Figure | tt | ss | ff |
|---|---|---|---|
| Data trim step near code 0 (mV) | 1.48 | 2.27 | 1.18 |
| Data threshold at code 63 (mV) | 110.4 | 147.1 | 88.1 |
| Error trim step near code 0 (mV) | 2.29 | 3.27 | 1.82 |
| Clock to output at 10 mV (ps) | 25.6 | 35.4 | 19.8 |
| Slicer power at 7 GHz (µW) | 13.5 | 12.1 | 16.2 |
| Trim DAC power, data / error (µW) | 12.7 / 18.8 | 11.8 / 17.5 | 14.2 / 20.8 |

The data trim range at ff (88 mV) falls short of the planned 94.5 mV, the
error trim step is not 3.5 mV at every corner, and the clock-to-output delay
at ss exceeds its 30 ps budget. The threshold also depends on the clock edge
rate, so the lane bench measures the trim step at each corner with the
lane's own bias (section 5).

### 4.5 Latches and muxes

The SR latch is a NAND latch sized so that Q falls fast. `sel_mux` holds its
select in a latch transparent while its own clock is high, selects with an
AOI22 gate and drives Y from a hold latch transparent while its clock is low.

The figures are listed in the following table (`benches/blocks/mux_hold.sp`,
both phases with slicers, latches and muxes, bit n at +28 mV at the summer
output in the pattern 0, 1, 1).

| Figure | tt | ss | ff |
|---|---|---|---|
| Even Y at the next even sample (V) | 0.737 | 0.696 | 0.778 |
| Even Y at capture, 160 ps after its sample (V) | 0.714 | 0.676 | 0.750 |
| Y valid after the sampling edge (ps) | 82 | 85 | 80 |
| Y held after the sampling edge (ps) | 225 | 228 | 223 |
| SR latch set / reset (ps) | 5.8 / 7.9 | 8.0 / 10.7 | 4.5 / 6.2 |
| Decision errors, bits 4 to 16 | 0 | 0 | 0 |

The mux delay from A to Y is about 29 ps at ss against its 12 ps budget,
because Y drives about 2 fF. Y still settles before the hold latch opens.

### 4.6 Clocks and demux

`clk_buf` couples each leg of the bench clock through 20 fF into an inverter
self-biased by 50 kΩ, followed by three inverters of rising strength (24
fins at the output for about 7 fF of slicer, mux and divider clocks). The
second stage has a strong p-channel device so that the chain rests high at
the operating point. `clk_div` is a pair of static transmission-gate
flip-flops in toggle connection, /2 for CK2 and CK2B and /4 for CK4 (CK1G75),
with no reset. `demux4` captures its input on both edges of CK2 in static
flip-flops, passes the pairs to CK4, and retimes all four outputs on the
rising edge of CK4, with Q0 the earliest bit.

The insertion delay of `clk_buf` is measured by `benches/clk_buf.sp` with its
real load (slicers, a mux and the divider) at each corner, and the lane bench
runs the same deck at its own corner. Its figures are listed in section 5.

## 5. Lane results

The lane bench `lane` (`benches/lane.py`) runs the whole transistor lane at
each corner: every leaf cell from its schematic netlist, with the bench
driver, the channel, the package and the bench clock around it, and the
synthesised 1:2 stage in `d_cosim`. At each corner it first measures the
channel's flight delay, the insertion delay of `clk_buf`, the steps of the
tap and trim DACs, and the pulse response of one bit through the channel,
termination, CTLE and summer. From the pulse it picks the sampling instant
with the widest inner eye and sets the codes: trims at +h1 and −h1, the
error slicer at the main cursor, and the second tap at h2. The bench clock
is placed so that CK0 rises at the slicers at that instant, so it leads by
the measured `clk_buf` delay.

It then runs a PRBS-7 through the lane once. The supply and the reference
current rise from zero over the first 2 ns, so the operating point is the
unpowered lane, and the clock buffer and the divider find their states as
the supply rises. The slow bias lines start at their operating-point levels
less the kick that the rising supply gives them, measured by a power-up of
the front end alone at the same corner. The run is sized from the flight
delay: flight, then settling, a quiet window of 128 bits (a whole PRBS-7 period and eight whole
words), 126 bits in which the neighbour's current starts and the package
settles, the neighbour's window of 128 bits, which holds the same bits at the
same clock phases two PRBS-7 periods later, and 40 UI of demux and 1:2 stage,
about 490 UI in all. The words of `rx_deser2` are read at every word clock
and compared with the bits sent at the best alignment; every bit from the
settling on is compared, both windows and the bits between them. The inner
eye is taken from the summer output of each phase at its own CK0 or CK180
crossing, about the threshold that the previous bit selects, in each window;
the eye loss compares the two windows, the energy is taken over the quiet
window, and the rail ripple over the neighbour's.

The figures are listed in the following table. They come from the sign-off
run of `.ci/run` on a clean clone of commit 61c7a0c (tt, ss, ff and ss with
doubled wire loads), all on the schematic netlists. Its spec check, with the
four lane runs side by side, took 1797 s, and the whole of `.ci/run` 30
minutes, on this machine.

| Figure | tt | ss | ff | ss, wload = 2 |
|---|---|---|---|---|
| channel_delay_ns | 6.4435 | 6.4435 | 6.4435 | 6.4435 |
| clk_buf_delay_ps | 21.499 | 27.255 | 17.713 | 27.604 |
| tap_lsb_mv | 1.5085 | 1.7257 | 1.2673 | 1.7257 |
| trim_step_mv | 1.6750 | 1.9250 | 1.4500 | 2.0750 |
| error_trim_step_mv | 3.5500 | 3.9500 | 3.1500 | 4.1500 |
| cursor_m1_mv | 3.265 | 3.281 | 2.001 | 3.657 |
| cursor_0_mv | 142.070 | 139.459 | 118.272 | 139.549 |
| cursor_1_mv | 11.700 | 21.947 | 12.322 | 21.454 |
| cursor_2_mv | 1.259 | 0.688 | 5.246 | 0.723 |
| cursor_3_mv | 4.429 | 3.762 | 5.423 | 3.772 |
| cursor_sum_mv | 191.799 | 198.448 | 167.784 | 198.434 |
| pulse_inner_eye_mv | 210.103 | 204.835 | 171.316 | 204.233 |
| latency_ns | 6.4257 | 6.4277 | 6.4227 | 6.4287 |
| threshold_after_one_mv | 11.0440 | 22.2006 | 12.5752 | 20.4171 |
| threshold_after_zero_mv | -12.4060 | -22.0744 | -12.0748 | -21.0829 |
| code_trim_a | 6 | 11 | 8 | 5 |
| code_trim_b | -8 | -12 | -9 | -15 |
| code_trim_e | 40 | 35 | 38 | 34 |
| code_h2 | 1 | 0 | 4 | 0 |
| code_offset | 0 | 0 | 0 | 0 |
| neighbour_start_ns | 18.1543 | 18.1563 | 18.1513 | 18.1573 |
| bias_kick_nb_ctle_mv | -1.364 | -1.474 | -1.308 | -1.474 |
| bias_kick_nb_sum_mv | -1.186 | -1.357 | -1.036 | -1.357 |
| bias_kick_nb_dac_mv | 6.291 | 5.782 | 7.198 | 5.780 |
| bias_kick_nb_err_mv | -6.199 | -6.664 | -6.331 | -6.663 |
| bit_errors | 0 | 0 | 0 | 0 |
| bits_compared | 400 | 400 | 400 | 400 |
| locked | 1 | 1 | 1 | 1 |
| first_compared_launch_ns | 2.15714 | 2.3 | 2.15714 | 2.3 |
| first_compared_bit_ns | 8.58286 | 8.72771 | 8.57986 | 8.72871 |
| first_word_ns | 8.82968 | 9.01028 | 8.81021 | 9.02109 |
| quiet_window_bit_errors | 0 | 0 | 0 | 0 |
| neighbour_window_bit_errors | 0 | 0 | 0 | 0 |
| clock_to_sample_ui | 0.0185375 | 0.022551 | 0.0191074 | 0.022361 |
| eye_height_mv | 251.409 | 248.686 | 201.907 | 248.412 |
| neighbour_eye_height_mv | 251.172 | 247.645 | 201.688 | 247.517 |
| eye_loss_pct | 0.0943942 | 0.418608 | 0.108465 | 0.360154 |
| energy_pj | 0.304588 | 0.278975 | 0.332159 | 0.280206 |
| quiet_rail_ripple_mvpp | 1.8576 | 1.37477 | 2.56713 | 1.29281 |
| rail_ripple_mvpp | 25.5159 | 25.1858 | 26.306 | 25.095 |
| pad_cm_error_mv | 0.103098 | 0.010999 | 0.0464371 | 0.00986674 |

The two eye windows hold the same bits at the same clock phases, 18 ns apart.
In the same runs the even summer's output common mode at the sampling
instants moved by 0.33, 0.38 and 0.52 mV (tt, ss, ff) from the first to the
last 64 bits compared, so the eye loss of 0.1% to 0.4% is the neighbour's
within about that drift.

The error slicer code saturates at 63 where the wanted code is larger. It is
not in the data path.

## 6. Bench conditions

The channel is the project's own odd-mode model: two 15 cm FR4 traces of
5.0 dB at 7 GHz and 1 m of twinax of 4.0 dB, 14.0 dB at 7 GHz in all, as
RLGC ladders with skin and dielectric branches and the delay in a lossless
T line behind each section. Its pulse response matches an FFT of its S21
within 1% of the peak (`tests/test_channel.py`). `doc/channel_loss.png`
shows the loss of each section, made by `tools/plot_channel.py` from the
same subcircuits.

The bench conditions are listed in the following table.

| Item | Value |
|---|---|
| Driver | 500 mVppd into a matched load from 50 Ω per leg, 20 ps edges, 200 fF pads, DC coupled at 0.72 VDD, differential zero before the first bit |
| Pattern | PRBS-7, x^7 + x^6 + 1 |
| Clock | 7 GHz from two 50 Ω sources, 20 ps edges, 0.35 V per leg about VDD/2 |
| Package | 0.2 nH and 50 mΩ in each of VDD and VSS, 50 pF on-die decap with 0.6 Ω in series (Q about 4) |
| Neighbour | PRBS-7 current of 0 to 6 mA at 1 GHz between die VDD and VSS, 50 ps edges, from the end of the quiet window |
| Power-up | board supply and IREF rise from zero over 2 ns |
| Reference | 25 µA into IREF, 50 fF on the pin |

## 7. Changes from the published design

The published arrangement ("Why equalization now matters more than ever",
section "Different approaches", Figure 4) is a two-tap FFE before a one-tap
DFE, with analog delay elements. Bantra changes it as follows.

1. The FFE became a CTLE. An analog delay line is set by component values
   that track neither process nor the data rate ("Synchronous versus
   asynchronous delays"), so its taps drift off the bit period. The CTLE has
   no delay to align, and its zero and poles are characterised at each
   corner.
2. The first DFE tap is loop-unrolled. At 0.70 V a direct first tap can't
   subtract its decision within the 71.4 ps bit at the slow corner, so both
   candidates are sliced and the other phase's decision picks one.
3. The DFE is half-rate with a second, direct tap, which has two UI to
   settle.
4. Adaptation is sign-sign LMS on chip, as the article asks of adaptation
   that must be stable and built in. It is not built yet.

The model that runs the published arrangement on the same channel is not
built yet.

## 8. Not yet built

Every open item stands in `signoff/pending` with its reason. The control
logic but for `rx_deser2`, the Python model, the offset bench with mismatch,
the wire-load study, the lane at 16 Gb/s and the flow script are not built.
The lane's codes and sampling phase come from the channel's pulse response
through the front end at each corner (section 5), not from the logic on the
model.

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

The control logic `rx_ctrl` is synthesised SystemVerilog. Its 1:2 stage
`rx_deser2` forms 16-bit data and error words at 875 MHz, a PRBS-7 checker
watches the data, a sequencer brings the lane up through calibration and
adaptation, and a register block gives the host its controls and status.
Calibration sets the summer offset and every slicer trim on an idle line,
and sign-sign LMS adapts the data level, h1 and h2 of each phase.

A Python model of the lane is fitted at each corner to block benches of the
transistor cells run at that corner. The logic is trained on the model
through cocotb, and the transistor lane then runs on the codes that the logic
found. Every figure in this datasheet names the run that made it and says
whether it comes from the model or from the schematic netlists. No layout
exists, and nothing analog is drawn on this kit.

## 2. Ports

The ports of `rx_lane` are listed in the following table. Codes are static
levels from the control logic, in sign-magnitude form with the sign bit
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

The ports of `rx_ctrl` are listed in the following table. The code outputs
connect to the code inputs of `rx_lane` of the same name.

| Port | Direction | Function |
|---|---|---|
| CK1G75 | in | demux clock from the lane |
| RSTN | in | asynchronous reset, active low; the 1:2 stage leaves reset two CK1G75 falls after it rises |
| DOUT[7:0], EOUT[7:0] | in | demux data and error decisions |
| BIAS_OK | in | the bias lines have settled |
| REG_WE, REG_ADDR[5:0], REG_WDATA[15:0] | in | register bus, written on the rising edge of CK875 |
| REG_RDATA[15:0] | out | register read of REG_ADDR, registered on the rising edge of CK875 |
| TRIM_xx[6:0], H2_x[5:0], OS_x[5:0], FP, FM | out | codes and mux force for `rx_lane` |
| CK875 | out | word clock |
| DATA[15:0], ERR[15:0] | out | data and error words, bit 0 earliest |
| STATE[2:0], CAUSE[3:0] | out | bring-up state and failure cause |
| LOCKED, NO_DATA | out | PRBS-7 checker lock and no-data flag |

## 3. Operation

### 3.1 Clocks and timing

The even phase samples on the rising edge of CK0 and the odd phase on the
rising edge of CK180, one UI (71.4 ps) later. The mux of each phase holds its
select in a latch that is transparent while its own clock is high, so it
takes the other phase's decision of the previous bit and keeps it while that
phase resolves the next one. The mux output Y then passes a hold latch that
is transparent while its own clock is low. The decision of bit n is therefore
held on Y from about one clock fall to the next, well past the next
same-phase sample, and the demux and the other phase's select see it through
that window.

The second-tap DAC does not wait for Y. A second mux in `sel_mux` drives the
DAC's inputs H and HB from the SR latches with no hold stage, and its select
latch is transparent while the clock is low. H and HB therefore carry bit n
from at most 107.9 ps after its sample at ss with `wload = 2`, and from 20
to 37 ps after the clock fall where the select changes. After the next
same-phase sample they change only once one of that sample's data slicers
has resolved (schematic, `benches/blocks/mux_hold.py` run by hand on commit
47b2b78, section 4.5).

The demux of both phases captures on CK2 edges that come one divider delay
after a rising edge of CK0, inside the window where both phases' held
decisions are valid. With junctions on every transistor, the five-inverter
delay of CK2 put the rising capture edge after the even decision had moved
on at ss, so the chain was cut to three inverters and the mux's select path
was shortened (`doc/notes/decision-path-junctions.md`).

DOUT and EOUT leave the demux after the rising edge of CK1G75, and
`rx_deser2` captures them on its falling edge, half a period later, so that
no corner can race the two.

### 3.2 Bring-up

After reset the host holds the line at differential zero and writes 0x000F to
CTRL, which sets ENABLE and LINE_IDLE and keeps ADAPT_EN and TRACK_EN set.
Note that a write of 0x0003 clears ADAPT_EN and TRACK_EN, and the taps then
stay at zero. The sequencer leaves WAIT_BIAS when BIAS_OK is high and
calibrates in CAL, which takes about 545 words at the reset values. The host
starts the PRBS-7 pattern once STATE reads 3 (ADAPT). The loops then adapt
until the checker has locked and the taps have settled, and the lane enters
TRACK. When STATE reads 5 (FAILED), CAUSE gives the reason. Writing 0 to CTRL
returns the lane to RESET, and setting ENABLE again starts a new bring-up
with new calibration.

LINE_IDLE is a promise by the host, not a measurement. The busy test after
each slicer search catches a random pattern on the line, but it cannot catch
a constant level or a 1010 pattern, because each phase then sees the same
level at every sample. Calibration would then store the signal as offset,
with opposite signs in the two phases.

### 3.3 Calibration

Calibration runs the two phases in parallel, with the even bits of each word
taken as the even phase. The summer offset code is searched first with the
mux forced to slicer A (FP) and then to slicer B (FM), and is set to the mean
of the two trip codes, rounded down. A summer code at its end stop leaves the
remainder to the slicer trims. Slicers A and E are then searched together
with FP, and slicer B with FM. A positive trim raises the slicer threshold
and a positive offset code lowers the summer output, so a step that sees more
than 32 ones of 64 raises the code.

Every search is a successive approximation. Each step skips SETTLE words,
counts 64 decisions of each phase in 8 words and decides in one more word. A
slicer search ends on two adjacent codes, the lower with more than 32 ones
and the upper with at most 32, of which the last step counted one. One more
step counts the other, and the slicer takes the upper code when the two
counts sum to more than 64, which is the code of the pair nearer the trip.
The summer code is not rounded this way, because the slicer trims take up its
remainder.

After each slicer search, 64 decisions at the chosen code plus 4 LSB must
give at most 2 ones, and 64 decisions at the chosen code minus 4 LSB at least
62 ones, or the line is busy and CAL starts again. For a code at ±63 only the
test on the side within range is run, so that such a slicer fails calibration
as saturated and not as busy. No busy test follows the summer search.
CAL_DONE, CAL_BUSY and CAL_SATURATED give the outcome of the latest finished
calibration. A retry leaves them as they are until it finishes, and they are
cleared when bring-up starts again.

The busy test cannot follow the summer search, because the two data slicers
may trip far apart and one of them would then never flip about the summer
code. A summer code at its end stop passes the remainder on to the slicer
trims, so calibration fails only on a saturated slicer code or a busy line.

### 3.4 Adaptation

In ADAPT and TRACK the error slicer alternates every DWELL words between two
levels, L11 for samples with d[n] = 1 and d[n−1] = 1 and L10 for d[n] = 1 and
d[n−1] = 0. Each level and the h2 code of each phase are held in an
integrator with four bits below the code LSB. The error trim is the
calibrated code plus the level in use rounded to the nearest code, saturated
at ±63, and each level integrator stops where that sum reaches ±63. The data
level is (L11 + L10)/2 and h1 is (L11 − L10)/2 in error trim LSB. The data
slicers sit at TRIM_xA = CAL_xA + h1·K and TRIM_xB = CAL_xB − h1·K, where
h1·K is formed from the integrators and rounded once, then saturated at ±63.
The h2 pins carry the h2 integrator rounded to the nearest code. Every
rounding takes halves up.

Each loop takes a majority vote over a block of events and then steps its
integrator in the direction of the vote, and a tied vote leaves it where it
is. A level moves up when the error slicer reads ones. h2 moves by
sign(e)·(2·d[n−2] − 1) on the same events, where e is 1 for a sample above
the level, so a positive h2 code cancels a positive second post-cursor.
Events in the first SETTLE words of every dwell are ignored.

The step changes with the state. ADAPT steps by LEVEL_STEP_ADAPT and
H2_STEP_ADAPT, 1 LSB at reset, so the lane reaches TRACK about 3 µs after
PRBS-7 starts on the model at tt (3.36 µs from reset to settled taps in the
model bench of the sign-off run of commit c7a5f98, section 6.4). TRACK steps by LEVEL_STEP_TRACK and
H2_STEP_TRACK, 1/16 LSB at reset. A sign-sign loop wanders about its
converged value by an amount that grows with its step. At 1 LSB the levels
wander by a few codes and the data trims, which carry the difference of the
two levels, by more. At 1/16 LSB the codes on the pins dither by at most 1
LSB about their converged values. The taps count as settled when no rounded
level and no h2 code moved by more than 1 LSB between the ends of one window
of SETTLED_UPDATES.

### 3.5 Registers

The control logic `rx_ctrl` holds 64 registers of 16 bits on a synchronous
bus. A write takes effect on the rising edge of CK875 while REG_WE is high,
and REG_RDATA holds the register at REG_ADDR as it stood at the last rising
edge of CK875, so a read shows one edge after its address. Unused bits and
unused addresses read as zero, and writes to read-only registers are
ignored. RSTN returns every register to its reset value at once. The 1:2
stage retimes its release through two flops on the falling edge of CK1G75,
and CK875 is held low until then, so the word-clock registers leave reset
with no clock edge near.

Time-outs count in units of 16 words (18.3 ns at 875 MHz), and a time-out of
zero never expires. Each time-out starts when its state is entered, except
the TRACK time-out, which starts in the word in which the lock drops. Codes
in the override, readback and calibration registers are two's complement,
sign-extended to 16 bits on read, and their range is −63 to 63 for trims and
−31 to 31 for h2 and offset codes. The level registers read the level
integrators in the same form, in sixteenths of an error trim LSB. The code
pins themselves carry sign-magnitude, sign bit first, and change one word
after the logic chooses a code.

The registers are listed in the following table.

| Address | Field | Bits | Width | Reset | Access | Function |
|---|---|---|---|---|---|---|
| 0x00 | ENABLE | 0 | 1 | 0 | rw | Starts bring-up. Clearing it returns the sequencer to RESET from any state. |
| 0x00 | LINE_IDLE | 1 | 1 | 0 | rw | Host confirms differential zero on the line. CAL starts only while it is set. |
| 0x00 | ADAPT_EN | 2 | 1 | 1 | rw | The LMS loops run in ADAPT. When clear, ADAPT ends on PRBS-7 lock alone and the taps stay at zero. |
| 0x00 | TRACK_EN | 3 | 1 | 1 | rw | The LMS loops run in TRACK. When clear, the taps hold. |
| 0x01 | STATE | 2:0 | 3 | 0 | ro | 0 RESET, 1 WAIT_BIAS, 2 CAL, 3 ADAPT, 4 TRACK, 5 FAILED |
| 0x01 | CAUSE | 7:4 | 4 | 0 | ro | Failure cause, listed in the second table. It is cleared when bring-up starts again. |
| 0x01 | LOCKED | 8 | 1 | 0 | ro | PRBS-7 checker locked |
| 0x01 | NO_DATA | 9 | 1 | 0 | ro | The latest checked word held or ended a run of seven or more zeros |
| 0x01 | CAL_DONE | 10 | 1 | 0 | ro | The latest finished calibration ended with neither a busy line nor a saturated slicer |
| 0x01 | CAL_BUSY | 11 | 1 | 0 | ro | The latest finished calibration ended on a failed busy test. It stays set through a retry, so it reads 1 after CAL fails on cause 3. |
| 0x01 | CAL_SATURATED | 12 | 1 | 0 | ro | The latest finished calibration ended on a slicer code at ±63 |
| 0x01 | SETTLED | 13 | 1 | 0 | ro | No rounded level and no h2 code moved by more than 1 LSB over the latest window of SETTLED_UPDATES |
| 0x01 | BIAS_OK | 14 | 1 | 0 | ro | Level of the BIAS_OK input |
| 0x02 | ERROR_COUNT | 15:0 | 16 | 0 | ro, write clears | Bit errors seen by the PRBS-7 checker while locked, saturating at 65535. Any write clears it. |
| 0x03 | BIAS_TIMEOUT | 15:0 | 16 | 256 | rw | WAIT_BIAS time-out (4096 words, 4.7 µs) |
| 0x04 | CAL_TIMEOUT | 15:0 | 16 | 512 | rw | CAL time-out, with the wait for LINE_IDLE and every retry (8192 words, 9.4 µs) |
| 0x05 | ADAPT_TIMEOUT | 15:0 | 16 | 2048 | rw | ADAPT time-out (32768 words, 37.4 µs) |
| 0x06 | TRACK_TIMEOUT | 15:0 | 16 | 64 | rw | Longest loss of lock in TRACK, counted from the word in which the lock drops (1024 words, 1.2 µs) |
| 0x07 | SETTLE | 3:0 | 4 | 8 | rw | Words ignored after every calibration code change and after every switch of the error slicer level. It must cover the loop latency from the code pins back to the words, and must be at least 1. |
| 0x08 | LEVEL_STEP_ADAPT | 2:0 | 3 | 4 | rw | Step of L11 and L10 at each vote in ADAPT, 2^n/16 error trim LSB (4 is 1 LSB) |
| 0x08 | H2_STEP_ADAPT | 6:4 | 3 | 4 | rw | Step of h2 at each vote in ADAPT, 2^n/16 h2 LSB (4 is 1 LSB) |
| 0x08 | LEVEL_STEP_TRACK | 10:8 | 3 | 0 | rw | Step of L11 and L10 at each vote in TRACK, 2^n/16 error trim LSB (0 is 1/16 LSB) |
| 0x08 | H2_STEP_TRACK | 14:12 | 3 | 0 | rw | Step of h2 at each vote in TRACK, 2^n/16 h2 LSB (0 is 1/16 LSB) |
| 0x09 | LEVEL_BLOCK | 7:0 | 8 | 32 | rw | Events in each vote of a level loop |
| 0x09 | H2_BLOCK | 15:8 | 8 | 32 | rw | Events in each vote of an h2 loop |
| 0x0A | DWELL | 7:0 | 8 | 32 | rw | Words that the error slicer stays on one level before it switches to the other |
| 0x0B | GAIN_K | 7:0 | 8 | 175 | rw | K, data trim LSB per error trim LSB, unsigned in units of 1/64 (175 is 2.734) |
| 0x0C | SETTLED_UPDATES | 7:0 | 8 | 16 | rw | Window of the settled test, in votes of the even phase's h2 loop |
| 0x0D | LOCK_BITS | 9:0 | 10 | 64 | rw | Error-free bits from a non-zero history needed for PRBS-7 lock, counted in whole words |
| 0x0E | LOSS_WINDOW | 7:0 | 8 | 64 | rw | Window of the loss-of-lock test, in words |
| 0x0E | LOSS_ERRORS | 15:8 | 8 | 8 | rw | Bit errors within one window that drop the lock. Zero never drops it. |
| 0x0F | OVERRIDE_EN | 9:0 | 10 | 0 | rw | Bit n drives code n from its override register instead of the logic, with n the offset of that register from 0x10 |
| 0x0F | MUX_OVERRIDE | 10 | 1 | 0 | rw | FP and FM follow bits 11 and 12 instead of the calibration |
| 0x0F | FP_VALUE | 11 | 1 | 0 | rw | FP while MUX_OVERRIDE is set |
| 0x0F | FM_VALUE | 12 | 1 | 0 | rw | FM while MUX_OVERRIDE is set |
| 0x10 to 0x15 | TRIM_EA_OVR to TRIM_OE_OVR | 6:0 | 7 | 0 | rw | Override trim codes in the order EA, EB, EE, OA, OB, OE |
| 0x16, 0x17 | H2_E_OVR, H2_O_OVR | 5:0 | 6 | 0 | rw | Override h2 codes |
| 0x18, 0x19 | OS_E_OVR, OS_O_OVR | 5:0 | 6 | 0 | rw | Override summer offset codes |
| 0x20 to 0x29 | CODE_TRIM_EA to CODE_OS_O | 15:0 | 16 | 0 | ro | Codes chosen for the pins, overrides included, in the order of 0x10 to 0x19 |
| 0x30 to 0x35 | CAL_EA to CAL_OE | 15:0 | 16 | 0 | ro | Calibrated slicer trims in the order EA, EB, EE, OA, OB, OE |
| 0x36, 0x37 | CAL_OS_E, CAL_OS_O | 15:0 | 16 | 0 | ro | Calibrated summer offset codes |
| 0x38, 0x39 | LEVEL_11_E, LEVEL_10_E | 15:0 | 16 | 0 | ro | Level integrators L11 and L10 of the even phase, in 1/16 error trim LSB above CAL_EE |
| 0x3A, 0x3B | LEVEL_11_O, LEVEL_10_O | 15:0 | 16 | 0 | ro | Level integrators L11 and L10 of the odd phase, in 1/16 error trim LSB above CAL_OE |

The causes in CAUSE are listed in the following table.

| Cause | Meaning |
|---|---|
| 0 | None |
| 1 | BIAS_OK did not come within BIAS_TIMEOUT. |
| 2 | Calibration did not finish within CAL_TIMEOUT, the wait for LINE_IDLE included. |
| 3 | The busy test kept failing until CAL_TIMEOUT. |
| 4 | A slicer code ended at ±63. |
| 5 | ADAPT_TIMEOUT passed without PRBS-7 lock and settled taps. |
| 6 | Lock was lost in TRACK for longer than TRACK_TIMEOUT. |

## 4. Blocks

Each leaf cell is an xschem schematic of kit transistors with ideal resistors
and capacitors scaled by `rfac` and `cfac`, and every net carries a wire load
of `cwire·cfac` (times `wload` in the summer, tap DAC, slicer and trim DAC).
The figures of every block bench at tt, ss and ff and at the crossed corners
are listed in section 9. The sign-off rows `ctle_peaking` and `return_loss`
are rerun by `signoff run` at every corner.

### 4.1 Termination and bias

`rx_term` has 50 Ω (times `rfac`) per leg to VCM and 200 fF per leg for pad
and ESD. VCM comes from a 2.8 kΩ and 7.2 kΩ divider with 2 pF of decap.
`rx_bias` sinks IREF in a 5-fin diode, so NB_CTLE, NB_SUM, NB_DAC and
NB_ERR are the gate voltage of a diode at 5 µA per fin, each through 10 kΩ
and 2 pF. NB_ERR feeds the error slicers' trim DACs on a line of its own, so
that their kickback stays off the data DACs' line, at the same density, so
that both kinds of trim DAC run their cells at one current.

### 4.2 CTLE

The CTLE is an NMOS pair of 240 fins per side with split tails of 217 fins
(1.0 mA each), degenerated by 470 Ω in parallel with 220 fF and loaded by
135 Ω. Peaking is lowest at ss rather than ff, because the tails' output
resistance falls at ss. Section 6.5 gives the model's choice of Rs and Cs.

### 4.3 Summer and tap DACs

Each summer is an NMOS pair of 160 fins per side on a 208-fin tail (1.0 mA),
loaded by 214 Ω. Its outputs are the summing nodes of three `tap_dac` cells,
one for the second tap and two in parallel on the same code for the offset.
A `tap_dac` steers binary half-cells of 3.75 µA units so that its total
current does not depend on the code or on D. With S5 low and D high it lowers
V(OUTP) − V(OUTN) by the magnitude times one LSB. Each 32-fin switch gate is
driven by a sign-select tristate inverter of 12/8 fins whose static sign
devices are twice that size, and the order of D and DB keeps one switch on
through a step (section 4.5). The two summers with their
DACs draw more than their 2.1 mW budget, because a DAC steered about a
constant common-mode current draws all its LSB currents at every code.

### 4.4 Slicers and trim DACs

The slicer is a StrongARM latch with an 8-fin input pair on a 4-fin tail and
a trim pair that is a replica of it, 8 fins on a 4-fin tail of its own. The
input pair works at low overdrive, so it builds most of the X nodes'
difference before the 6-fin latch n pair conducts. Because both pairs
compress alike, the trip follows the trim DAC's output difference with a
gain of about 1 far beyond the error slicer's level
(`doc/notes/slicer-error-trim-linearity.md`). Two inverters on each output
isolate it from the SR latch. The output nodes reset through 2-fin PMOS
devices and the internal nodes through 3-fin ones, so that the output that
fell in the last evaluation is back at VDD before the next one at ss with up
to three times the wire load (`doc/notes/slicer-memory.md`).

Three ways of trimming were weighed. A trim that injects current into the X
nodes leaves the slicer at about 15 mV rms, but at an error step of 3.5 mV
each code needs about 1.1 µA into an X node at tt (2 µA moved the trip by
6.4 mV), so the error DAC would draw about 70 µA at full scale, 48 µW
against its 30 µW budget (schematic, scratch runs of
`tools/slicer_sensitivity.py` at tt on the variants of
`doc/notes/slicer-trim-pair-current.md`). A preamplifier draws static
current that the slicer's 40 µW does not leave at 7 GHz. A trim pair was
built. Its gain must stay near 1, because the trim DAC's output can fall by
only about 200 mV below VDD before its current cells lose their drain
voltage (`doc/notes/trim_dac-headroom.md`), and the error slicer needs about
190 mV of trim at its input. A trim pair that can steer more current than
the input pair bends the trip upward and at last leaves the slicer without a
trip, and one that steers less bends it downward and ends its range, so the
trim pair is a replica of the input pair. The variants that were run are
listed in `doc/notes/slicer-trim-pair-current.md`,
`doc/notes/slicer-trim-range.md` and
`doc/notes/slicer-error-trim-linearity.md`.

The following table lists the trip's move for +10 mV of `delvtrand` on one
device at a time, in a slicer on the summer's and data trim DAC's levels at
code 0 (`tools/slicer_sensitivity.py`, schematic netlists, run by hand at
each corner on the cells of commit 47b2b78). Devices that move the trip by less than
0.1 mV at every corner are left out. The root sum of squares is the slicer's
offset for 10 mV on every device, against 49.7 mV at tt for the first slicer
built and 25.1 mV for the one before the replica trim pair.

| Device | Role | tt (mV) | ss (mV) | ff (mV) |
|---|---|---|---|---|
| N2, N3 | input pair | −10.02, +10.02 | −10.08, +10.00 | −10.02, +10.02 |
| N7, N8 | latch n pair | −9.47, +9.47 | −9.77, +9.68 | −10.54, +10.55 |
| N5, N6 | trim pair | −9.27, +9.27 | −9.94, +9.86 | −8.96, +8.97 |
| NP1, NP2 | latch p pair | +0.42, −0.47 | +0.68, −0.57 | +0.47, −0.47 |
| NP3, NP4 | output reset | −0.17, +0.17 | −0.26, +0.16 | −0.23, +0.23 |
| NP6 | X-node reset | 0.00 | −0.11 | 0.00 |
| NP7, NP8 | output buffer | +0.05, −0.06 | +0.02, −0.10 | +0.06, −0.05 |
| Root sum of squares | | 23.50 | 24.25 | 24.17 |

The slicer's offset is therefore about 24 mV rms, where about 20 mV was
aimed at and the plan counted 15 mV. The input pair and the trim pair each
bring 14 mV rms, and the latch n pair as much again. The trips of both
slicer kinds at each code, measured on the lane's own bias by
`benches/blocks/slicer_trim.sp`, are given in section 9.2, and the model's
fit gives the lane's own steps and error trip table in section 6.1.

The trim DAC is a constant common-mode sign-magnitude current DAC into
9.4 kΩ loads, monotonic by construction
(`doc/notes/trim_dac-monotonicity.md`). Each current cell is a pair: its A
half sits on TRP and its B half on TRN while its code is clear, and a set
code moves both onto one node that the sign bit puts on TRP or TRN. Code 0
therefore does not change with the sign, and a rising code only ever adds
current to one side. C2 to C0 steer binary cells of 4, 2 and 1 half LSBs;
C5 to C3 steer seven thermometer segments of 8 half LSBs through a static
decoder in the cell (C5 itself is the fourth segment's line). The cells
are degenerated by 0.1 V and mirror a 5 µA line, which settles within about
a nanosecond of a code change (`doc/notes/trim_dac-settling.md`). The p
mirror that feeds them has 8 fins and 15 kΩ.

The error slicer's DAC, `trim_dac_err`, is the same cell with 23.5 kΩ
loads, 2.5 times the data DAC's, on NB_ERR, which runs at NB_DAC's density.
Its cells carry the data DAC's currents, so its step at the output is 2.5
data steps by a resistor ratio at every corner, and it draws what a data
DAC draws, within the 30 µW budgeted for a trim DAC.

The logic places h1 on the data slicers as (L11 − L10)/2 · GAIN_K, so
GAIN_K must be the ratio of the error trip's slope about the level to the
data step. Three ways were weighed. GAIN_K measured on chip would need a
known step that reaches the level, about 130 mV, where the summer offset
DAC reaches 93 mV. h1 adapted in data codes directly would still place the
error slicer at d[n−1]·h1 in error codes, so the same ratio returns. The
ratio was therefore built into the cells: both trims come from one bias
density and differ only in their loads, and the replica trim pair keeps the
trip on the trim (`doc/notes/slicer-error-trim-linearity.md`). The trips of
both kinds at the slicer input on the lane's own bias, with the slicer
inputs held at 0.50 V at every corner, are given in the following table
(schematic, `benches/blocks/slicer_trim.sp` through `python3
benches/crossed.py --corners tt,ss,ff --benches slicer_trim`, run by hand on
the cells of commit 47b2b78). The summer holds them at its own common mode
in the lane, where the error trips differ (section 6.1).

| Figure | tt | ss | ff |
|---|---|---|---|
| Data trim step at code ±1 / ±2 (mV) | 1.567 / 1.536 | 1.772 / 1.772 | 1.450 / 1.384 |
| Data trip at codes 16, 32 and 63 (mV) | 24.1, 48.0, 94.1 | 27.7, 55.1, 107.0 | 21.3, 42.4, 83.2 |
| Error trim step at code ±1 (mV) | 3.966 | 4.471 | 3.571 |
| Error trip at codes 16, 32, 40 and 48 (mV) | 63.4, 128.8, 163.4, 200.1 | 71.4, 143.2, 179.4, 215.6 | 56.6, 115.1, 146.3, 179.7 |
| Error trip at code 63 (mV) | 266.6 | 279.1 | 246.1 |
| Error slope, codes 32 to 40, over the data step at ±2 | 2.82 | 2.56 | 2.81 |
| Data and error DAC power (µW) | 14.7, 14.6 | 13.9, 13.8 | 16.2, 16.1 |

Against a straight line through its step at code ±1, the error trip lies
within 3.0% up to code 40 and within 5.1% at code 48 at every corner.
GAIN_K resets to the mean of the three slopes, 175 (2.734), which places
h1 within 6% at every corner at a 0.50 V input common mode. The data trip
at code 63 is 94.1 mV at tt, short of the 95 mV of 63 steps of 1.5 mV, and
83.2 mV at ff. The data DAC itself is linear to code 63, and its step is
the cells' current times loads that follow `rfac` (0.85 at ff). Three
recorded attempts on the data
DAC are given in `doc/notes/data-trim-range-attempts.md`. The best, a cell
current that rises with the supply on a lower common mode, reached 99.3,
101.5 and 98.9 mV at tt, ss and ff with a 1.616 mV step at tt on the slicer
bench (schematic, by hand), but it is not adopted, because the offset bench and GAIN_K would
change with it. The summer code
takes the mean trip of the two data slicers, so each data trim carries half
the difference of two slicer offsets and h1. At the slicer's measured
offset of 23.5 / 24.3 / 24.2 mV rms (the table above), half the difference
has 16.6 / 17.1 / 17.1 mV rms, and three times that plus the h1 placed in
the lane (7.4 / 16.0 / 9.0 mV) is 57.3 / 67.4 / 60.2 mV at tt / ss / ff,
against 94.1 / 107.0 / 83.2 mV at code 63. The range needed is therefore
covered at every corner, with the least room at ff, and the miss against
63 steps of 1.5 mV stands in `signoff/pending` as `data_trim_range`. The model fits the error
trim as a table of trips at codes −16 to 56 (section 6.1).

### 4.5 Latches and muxes

The SR latch is a NAND latch. Its set side drives two mux inputs and its
complement one, and the complement falls within a stage of Q rising.
`sel_mux` holds its select in a latch transparent while its own clock is
high, selects with an AOI22 gate and drives Y from a hold latch transparent
while its clock is low. The force inputs and the select meet in one OAI21
ahead of the AOI22.

For the second-tap DAC, `sel_mux` has two more AOI22 gates, one on A and B
for HB and one on their complements for H, and a select latch of their own
that is transparent while the clock is low. Each DAC input falls one SR-latch
stage before the other rises, so the DAC turns its new switch on before it
turns the old one off, and its switch drivers are balanced at 12/8 fins.
The select latch of Y is not used for the DAC because it is transparent
while the clock is high. The other phase's Y, which both latches take,
changes 7.2 ps after the next same-phase sample at ff and 28.3 ps after it
at ss with `wload = 2`, while that sample's slicers take 29.5 and 57.8 ps to
resolve a 3 mV input (`mux_hold` on commit fc1db94), so through that latch
the DAC would switch during their regeneration.

One function judges the second-tap loop, `loop()` in
`benches/blocks/mux_hold.py`, which `benches/crossed.py` calls as well. Its
two benches, `mux_hold.sp` and `summer_dac.sp`, place each phase's tap DAC
on a summer node as in the lane, with the summer, the two offset DACs at
code 0 and three slicers with their trim DACs, the pads and the CTLE at
rest, and the cells' own wire loads at the condition's `wload`. The loop is
the later of two figures plus the lead of the slicer's window over its
clock crossing. The first figure is the DAC output at code 31 settled
within 5% of its swing on the summer node of `mux_hold.sp`, worst of both
phases. The second is the later of H and HB over every case of
`mux_hold.sp` (both polarities at about 60 mV, and 3 mV right after an
opposite decision) plus the worst h2 settling to 95% of `summer_dac.sp` at
codes 31 and 10, over the data steps and the select changes, in which H and
HB switch together at the CK fall. The window comes from
`model/aperture.py`, the fit that the model makes at each corner (section
6.1). The feedback must have settled where the next sample's window
begins, and that window starts after the clock crossing at every
condition, so the lead is negative.

The loop at each condition is given in the following table (mux_hold by hand
on the schematic, 2026-12-23, conditions tt:1 tt:2 ss:1 ss:2 ff:1 ff:2, on
the cells of commit b5bd219, `doc/notes/decision-path-h2-loop.md`). The last
three rows come from the former bench load of 214 Ω and 3.5 fF a leg
(schematic, `mux_hold.py` by hand on the cells of commit 47b2b78). Every
decision was right.

| Figure | ss, `wload` 1 | ss, 2 | tt, 1 | tt, 2 | ff, 1 | ff, 2 |
|---|---|---|---|---|---|---|
| Slicer clock to output at 3 mV, worst (ps) | 53.1 | 62.6 | 37.7 | 43.0 | 29.0 | 32.5 |
| H or HB valid after its sample, worst case (ps) | 105.0 | 107.9 | 95.9 | 96.3 | 91.0 | 91.3 |
| h2 settling to 95% on the summer node, worst step (ps) | 42.9 | 45.2 | 35.0 | 37.4 | 31.2 | 32.8 |
| Worst step, code | select down, 10 | select down, 10 | select down, 31 | data up, 31 | select down, 31 | select down, 31 |
| H or HB valid plus h2 settling (ps) | 147.9 | 153.1 | 130.9 | 133.7 | 122.2 | 124.1 |
| DAC output settled on the summer node, even / odd (ps) | 129.9 / 130.0 | 132.8 / 133.7 | 135.1 / 133.9 | 133.1 / 132.4 | 125.1 / 125.1 | 128.7 / 128.6 |
| Window lead over the clock crossing (ps) | −2.5 | −2.5 | −1.5 | −2.5 | −1.5 | −1.5 |
| Window width, 5% to 95% of its weight (ps) | 11.0 | 13.0 | 9.0 | 9.0 | 6.0 | 7.0 |
| Loop, against 142.9 ps (ps) | 145.4 | 150.6 | 133.6 | 131.2 | 123.6 | 127.2 |
| Slack to 142.9 ps (ps) | −2.6 | −7.7 | 9.2 | 11.7 | 19.3 | 15.7 |
| Deciding term | sum | sum | DAC output | sum | DAC output | DAC output |
| Demux capture setup / hold in `mux_hold.sp` (ps) | 54.6 / 4.4 | 50.6 / 8.3 | 39.6 / 23.7 | 39.7 / 23.6 | 30.4 / 35.4 | 30.4 / 35.3 |
| Loop on the former load (ps) | 128.0 | 131.4 | 120.1 | 122.9 | 114.9 | 116.7 |
| DAC output settled on the former load (ps) | 125.6 | 128.3 | 129.6 | 128.4 | 120.4 | 122.0 |
| h2 settling on the former load (ps) | 25.5 | 26.0 | 26.7 | 29.1 | 25.3 | 26.9 |

The loop closes inside two UI at tt and ff with `wload` 1 and 2, with 9.2 to
19.3 ps to spare. It misses at ss, by 2.6 ps with `wload = 1` and by 7.7 ps
with `wload = 2`, on the sum. H and HB come as on the former load, and the
h2 settling on the summer node takes 42.9 and 45.2 ps there against 25.5 and
26.0 ps. Its slowest steps are those in which both DAC switch gates pass
mid-rail together, the select changes and the data step up. At ss with
`wload = 1` their overshoot of 2.9 to 5.5 mV is 8 to 14% of the code-10
step. The data steps alone would miss at ss as well, by 0.1 and 6.4 ps. The
h2 settling is past the 25 ps budget of `benches/crossed.py` at every
condition. ss with `wload = 3` was not run on the summer node. The window's
points lie on a 1 ps grid. The capture margins are those that `mux_hold.sp`
prints at its own divider's CK2 edges.

Three recorded attempts at the miss on the summer node are given in
`doc/notes/h2-loop-summer-node-attempts.md` (`mux_hold.py` by hand on the
schematic). A make-before-break drive of the DAC's switch gates took the
loop at ss to 140.6 and 145.0 ps with `wload` 1 and 2, a keeper on the
DAC's common source to 144.1 and 150.1 ps, and that drive with stronger H
and HB pull-downs in `sel_mux` to 137.3 and 144.0 ps, 1.1 ps past two UI
with `wload = 2`. None is adopted, because none closes at ss with
`wload = 2` and none has run at ff.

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
CK2 passes three 1-fin inverters behind its flip-flop, which place its edges
inside the common valid window of both phases.

The insertion delay of `clk_buf` is measured by `benches/clk_buf.sp` with the
lane's load on each phase (three slicers, the data mux and the error mux) and
the divider on CK0.

### 4.7 Source and drain junctions

The ASAP7 cards are BSIM-CMG with `bulkmod = 1`, so each transistor has
source and drain junctions whose size comes only from the instance
parameters `asej`, `adej`, `psej` and `pdej`. The project's device symbols
give every transistor its junctions from its fin count by one rule. Each
source and each drain covers nfin fin pitches of 27 nm by one gate pitch of
54 nm less the 20 nm gate, so the area is nfin·27 nm·34 nm and the perimeter
2·(nfin·27 nm + 34 nm). The pitches are those of the kit's design rule
manual (FIN.S.1, GATE.S.1 and GATE.W.1). A 10-fin drain then carries about
0.3 fF of junction capacitance.

### 4.8 Control logic

`rx_ctrl` and its modules (`prbs7_check`, `offset_cal`, `sslms`, `bringup`,
`rx_regs` and `rx_deser2`) are synthesised by `make synth` with Yosys on the
slow-corner Liberty of the ASAP7 RVT cells, flattened and checked with
`check -assert`. The netlist has 8176 cells, 1169 of them flip-flops, in
1189 µm², and `rx_deser2` alone has 152 cells (`make synth` in the sign-off
run of `.ci/run` on a clean clone of commit 86c070a). The lane's own benches replay `rx_deser2` from this
netlist.

The same RTL goes through the stock OpenROAD flow of the asap7 platform
(`flow/config.mk`, `make flow`, the bench `flow`). Synthesis runs at the WC
corner, and placement, clock tree, repair and routing time the slow and fast
corners with the WC and BC NLDM libraries. Repair may take LVT cells beside
the RVT ones. With RVT cells alone the routed block missed the word clock by
195 ps at the slow corner. The SDC (`flow/constraint.sdc`, in ps) is listed
in the following table.

| Constraint | Value | Source |
|---|---|---|
| CK1G75 | 571.43 ps | 8 UI at 14 Gb/s |
| CK875 | CK1G75 divided by 2 from its falling edges | created on the gate after the phase register |
| Timing derate | 0.95 early, 1.05 late, on cells and nets | 5% |
| DOUT, EOUT input delay after CK1G75 rises | 24.9 ps min, 66.6 ps max | lane bench, demux records at ff and at ss with `wload = 2` |
| REG_*, BIAS_OK, RSTN input delay, every output but CK875 | 25% of the CK875 period | register bus and static codes on the word clock |

The demux delays are the shortest and longest time from a rising CK1G75 to
a DOUT or EOUT edge that the lane bench measured over all its runs of the
sign-off run of `.ci/run` on a clean clone of commit c7a5f98: 47.4 to
66.4 ps at ss, 47.4 to 66.6 ps at ss with `wload = 2`, 24.9 to 34.4 ps at
ff and 33.2 to 45.9 ps at tt. The lane bench now prints them in every run
as `demux_launch_min_ps` and `demux_launch_max_ps`. The flow holds the
CK875 root gate and widens it before the clock tree is built
(`flow/keep_word_clock.tcl`), because the flow's clock-inverter repair
removed it and the tree builder then stopped. Each corner is timed in an
OpenROAD session of its own on the final database, SDC and SPEF
(`flow/corner_slack.tcl`), because with both corners loaded CK875 took the
other corner's delay up to its divider.

The routed block's figures are listed in the following table (the routed
layout, the bench `flow` of the sign-off run named in section 11).

| Figure | Limit | Value |
|---|---|---|
| Violations after detailed routing (DRC and antenna) | 0 | 0 |
| Worst setup slack, slow and fast corners (ps) | ≥ 0 | 42.03 |
| Worst hold slack, slow and fast corners (ps) | ≥ 0 | 30.91 |
| Timing derate in the final SDC (%) | ≥ 5 | 5.00 |
| Standard cells, fill excluded |  | 11442 |
| Core area (µm²) |  | 2396.2 |
| Flow wall time on every core at a lower priority, beside the lanes (s) |  | 1323 |

Two groups of paths behind the CK875 tree missed setup at the slow corner
by up to 19.6 ps, the register read-back against its output budget and the
recovery of `RSTN` at the flops of `rx_deser2`. The read-back is now
registered in `rx_regs`, and `rx_deser2` releases its own reset through two
flops on the CK1G75 falling edge (section 3.5). The five flow runs are
recorded in `doc/notes/flow-setup-slack.md`. `doc/flow_layout.png` shows
the routed block's metal and vias, drawn by `tools/plot_layout.py` through
KLayout from the flow's final GDS (`make flow-plot`, here on the GDS of
run 5 of that note).

## 5. Lane results

The lane bench `lane` (`benches/lane.py`) first makes the model run of its
corner (section 6.4): the block fits, the sampling instant and the training
of `rx_ctrl` on the model. It then runs the whole transistor lane once, on
the codes that the logic found and with the bench clock placed so that CK0
rises at the slicers at the model's sampling instant, leading by the
measured `clk_buf` delay. The lane holds every leaf cell from its schematic
netlist, with the bench driver, the channel, the package and the bench clock
around it. The transistor run saves the four demux outputs of each phase
and CK1G75, and the bench then replays them through the synthesised 1:2
stage (`rx_deser2`, `benches/deser2_replay.sv`) in Icarus, reading each
input as a logic level at its clock edge (`doc/notes/lane-run-cpu.md`).
The bench clock and the bit pattern are behavioural sources without
breakpoints, so the run's step follows the circuit.

The supply and the reference current rise from zero over the first 2 ns,
and the slow bias lines start at their operating-point levels less the kick
that the rising supply gives them. The run is sized from the flight delay:
flight, settling, a quiet window of 128 bits, 126 bits in which the
neighbour's current starts, the neighbour's window of 128 bits with the same
bits at the same clock phases, and 40 UI of demux and 1:2 stage. The words
are compared with the bits sent at the best alignment. The inner eye is
taken from the summer output of each phase at its own clock edge, about the
thresholds that the trained codes give that phase, as twice the smaller
margin of its two sub-eyes. The agreement compares it with the model's inner
eye on the same codes, pattern and instant.

Each phase's cursors are fitted by least squares on the sent bits over
every settled sample of the run, 191 a phase from the start of the quiet
window to the end of the neighbour's: one precursor, the main cursor,
twelve post-cursors and an offset, as levels of ±1 of the sent bits
(`fit_cursors` in `measure/eye.py`). The fit needs four samples for each
unknown and a bit matrix whose condition is at most 3, and fails otherwise.
The same fit runs on the model's summer output for the same bits and codes.
h1 placed is half the spacing of the trip points that the trained codes give
the two data slicers. The level h1 is half the difference of the median
sample of a one after a one and after a zero, where sign-sign LMS of the
data levels level_11 and level_10 settles, so it is the h1 that the logic
reads from the lane's own samples.

The figures are listed in the following table (schematic netlists, the lane
bench of the sign-off run of `.ci/run` on a clean clone of commit 86c070a,
whose transistor eyes, errors, cursors and board supply energy equal those
of the runs of commits c7a5f98 and eb43f69 on the same cells).

| Figure | Limit | tt | ss | ff | ss, wload = 2 |
|---|---|---|---|---|---|
| PRBS-7 bit errors / bits compared | 0 errors, 250 bits | 0 / 400 | 0 / 416 | 0 / 400 | 0 / 416 |
| Inner eye about the trained thresholds (mV) | ≥ 40 | 247.8 | 242.9 | 203.8 | 242.5 |
| Eye opening, thresholds aside (mV) |  | 253.2 | 245.0 | 207.3 | 244.5 |
| Inner eye, even / odd phase (mV) |  | 249.8 / 247.8 | 242.9 / 243.6 | 203.8 / 206.0 | 242.8 / 242.5 |
| Eye loss with the neighbour on (%) | ≤ 25 | 0.38 | 0.31 | −0.19 | 0.55 |
| Die rail ripple with the neighbour on (mVpp) | ≥ 20 | 25.8 | 25.1 | 26.5 | 25.0 |
| Board supply energy (pJ/bit) |  | 0.321 | 0.294 | 0.350 | 0.296 |
| Lane energy, every block (pJ/bit, section 5.3) | ≤ 0.85 at tt | 0.582 |  |  |  |
| Bench clock sources (pJ/bit) |  | 0.00019 | 0.00015 | 0.00024 | 0.00015 |
| DOUT and EOUT after CK1G75 rises, shortest / longest (ps) |  | 33.3 / 45.9 | 47.4 / 66.4 | 25.1 / 34.4 | 47.4 / 66.6 |
| Model inner eye on the same codes (mV) |  | 252.6 | 241.1 | 209.8 | 213.9 |
| Model against transistors (%) | ≤ 20 | 1.92 | 0.76 | 2.95 | 11.81 |
| Main cursor, even / odd phase (mV) |  | 141.7 / 142.0 | 138.2 / 138.0 | 118.8 / 118.7 | 137.7 / 137.6 |
| h1 fitted, even / odd phase (mV) |  | 6.66 / 6.35 | 13.79 / 13.80 | 7.00 / 6.96 | 14.07 / 14.09 |
| h2 fitted, even / odd phase (mV) |  | 0.90 / −0.56 | 0.49 / 0.62 | −0.35 / −0.25 | 0.51 / 0.66 |
| Precursor, even / odd phase (mV) |  | 4.46 / 4.42 | 4.97 / 4.89 | 3.36 / 3.34 | 4.97 / 4.89 |
| Tail, cursors 3 to 12, even / odd phase (mV) |  | 16.4 / 16.7 | 16.6 / 17.4 | 17.1 / 17.5 | 16.6 / 17.4 |
| Residual of the fit, rms, even / odd phase (mV) |  | 1.75 / 1.76 | 2.03 / 2.05 | 1.57 / 1.60 | 2.07 / 2.08 |
| h1 placed by the trained thresholds (mV) |  | 7.44 | 15.99 | 8.97 | 15.99 |
| h1 miss, even / odd phase (data steps) | ≤ 2 | 0.52 / 0.73 | 1.24 / 1.23 | 1.53 / 1.56 | 1.08 / 1.07 |
| h1 split between the phases (data steps) |  | 0.21 | 0.01 | 0.03 | 0.01 |
| Level h1, even / odd phase (mV) |  | 8.02 / 6.75 | 15.53 / 15.28 | 7.45 / 7.23 | 15.62 / 15.50 |
| Model h1 fitted, even / odd phase (mV) |  | 7.50 / 7.43 | 16.55 / 16.46 | 7.80 / 7.75 | 16.95 / 16.87 |
| Model h2 fitted, even / odd phase (mV) |  | 0.37 / −1.02 | 0.01 / 0.10 | −0.43 / −0.32 | 0.04 / 0.13 |
| CK0 to sampling instant (UI) | ≤ 0.05 | 0.034 | 0.042 | 0.029 | 0.042 |
| CK180 after CK0 (UI) |  | 0.9994 | 0.9989 | 0.9998 | 0.9989 |
| clk_buf insertion delay (ps) |  | 26.3 | 33.9 | 21.4 | 34.2 |
| Bench CPU, model run and transistor lane (s) |  | 5897, with the flow and the energy parts | 1402 | 1598 | 1376 |

The eye about the trained thresholds is within 2 to 6 mV of the opening,
because the thresholds that sign-sign LMS finds sit close to the sub-eye
centres. The model agrees with the transistors within 3% at tt, ss and ff and within 12% at ss with doubled wire loads,
and the lanes compared 400 or 416 bits with 0 / 0 / 0 / 0 errors (tt, ss,
ff, ss with doubled wire loads). Every lane runs on trained codes. The eye
loss with the neighbour's current stays under 0.6% at every corner. The
board supply takes 0.321 pJ/bit at tt, and the whole lane, with the 1:2
stage, the control logic and the clock sources, 0.582 pJ/bit against 0.85
(section 5.3). `doc/eye_tt.png` shows both phases' slicer inputs in the
quiet window of the tt lane of the sign-off run of commit c7a5f98, on the
present cells.

The fitted h1 of the two phases agrees within 0.21 data steps at every
corner, and the placed h1 lies within 1.56 steps of it in both phases, so
`h1_placement` is met at 14 Gb/s. The placement lies 0.5 to 2.2 mV above the
fitted h1. The logic's level h1 lies 0.3 to 1.7 mV above the fit on the
same samples, because the slow tail and the precursor spread a one's
samples after a one and after a zero unevenly about their means. At ss the
model's own h1 is 2.7 mV above the transistors' as well
(`doc/notes/h1-placement.md`, `doc/notes/forced-tap-present-cells.md`).
The split of 1.2 to 1.7 mV between the phases that the former measurement
gave, the mean after a 1 against after a 0 over the quiet window alone,
came from the 64 positions of the PRBS-7 that each phase sees there, which
weigh the later cursors with opposite signs in the two phases. The fit
shows a slow tail of 16 to 17 mV summed over cursors 3 to 12 and a
precursor of 3.3 to 5.0 mV at every corner, which neither tap cancels, and
h2 under 1 mV, as the trained h2 codes of 0 to 3 expect.

Against the sign-off run of commit fc1db94, before the replica trim pair and
the error trim DAC of its own, the inner eye moved from 248.1 / 237.3 /
198.6 mV to 247.8 / 242.9 / 203.8 mV at tt / ss / ff, and the energy at tt
stayed at 0.321 pJ/bit. The lane bench took 1162 to 1368 CPU s against
1531 to 1733 s.

### 5.1 Residual offset after calibration

The offset bench `offset` (`benches/offset.py`) draws a threshold offset of
10 mV sigma on every transistor of the CTLE, both summers, the six tap DACs,
the six slicers and their trim DACs, for each of 30 fixed seeds (1 to 30).
A transistor drawn as parallel instances with the same four terminals takes
one draw. The draw is written to the instance's `delvtrand` as drawn, and in
these cards a positive value lowers an nmos threshold (an `nmos_lvt` of
4 fins at 0.3 V on its gate drew 12.5 µA, and 14.9 µA with 10 mV). The same
seed gives the same draws at every corner. The pads sit at the driver's
common mode with no differential signal, as the host holds the line during
calibration.

The bench runs in four steps on transistors and in Icarus.

1. Once per run, without mismatch: operating points of the front end (bias
   cell, pads at the driver's common mode, CTLE, summers and tap DACs) at
   each of 12 states of both summer offset DACs (each sign with no
   magnitude and each magnitude bit alone with each sign; any summer code
   follows by superposition), of the six trim DACs at code 0, and of each
   kind of trim DAC at 22 states from which the decoder lines of any code
   follow. The front end and the trim DACs meet only at the bias lines'
   gates, so each runs in a deck of its own. One slicer run without
   mismatch gives the trim gain (the trip per volt of trim level) at codes
   ±20 (data) and ±10 (error), and the trip's move per volt of draw on the
   first device of each of the five pairs that move it most.
2. For each seed, one at a time: operating points of the front end at the
   12 states and of the trim DACs at code 0, each started from the levels
   without mismatch moved by the seed's own, and one slicer run that
   measures every slicer's trip at trim code 0 to 0.9 mV, each loop starting
   where the slicer's draws put the trip. A trim DAC's output at any code
   follows from its outputs at code 0 and the currents that the code moves
   from one side to the other through its loads; the netlist gives each
   cell's home side and the code bit or segment line that moves it. The
   slicer run holds the six slicers with their SR latches, each fed from
   the summer output's common mode behind 214 Ω and from its trim DAC's
   output level behind the DAC's own load and decap (read from its
   netlist), with its own 7 GHz clock. A tracking loop adds a level to each
   slicer's input and moves it after every decision, against the decision,
   by a step that shrinks by 0.55 from one decision to the next; it counts
   from the second decision after the operating point
   (`doc/notes/offset-bench-first-decision.md`). The trip at other codes
   follows the trim level on the gain of step 1.
3. `rx_ctrl` calibrates in Icarus through cocotb, all 30 seeds in one run
   after a reset each, on an idle line whose decisions come from those
   tables with 1.7 mV rms of noise at the slicers (the model's 1 mV at the
   pads through its noise gain). The logic runs its own order: the summer
   code with the muxes forced to A and then to B, each slicer's search with
   its mux forced, and the busy test after each slicer search.
4. Operating points at the codes found give each phase's summer output and
   each trim level, and a slicer run, with each loop starting at its
   phase's summer output, gives each slicer's residual trip to 0.084 mV or
   finer: the signal at the summer output at which the slicer decides one
   as often as zero. Only slicers whose levels moved by more than 10 µV
   from an earlier measurement run again. Each measured trip becomes a
   point of that slicer's trip line, in place of any earlier point within
   0.5 mV of its trim level, and each summer table moves to the summer
   output at its code. Beyond a side's outermost point the line follows
   the chord from code 0, or the trim gain of step 1 where that chord spans
   less than 5 mV of trim level
   (`doc/notes/offset-bench-close-points.md`). `rx_ctrl` calibrates again on the corrected
   tables, and the bench stops once a calibration keeps every seed's codes,
   after four calibrations at most.

The bench prints every seed's codes and residuals after each calibration,
and `residual_mv`, the largest residual of any slicer of any seed at the
codes of the last calibration, each measured on transistors at those codes.
A loop that never turns after its first decision runs again from where it
ended with a wider loop (67 mV, then 244 mV of reach); a residual at the
reach of the widest loop is named as beyond it, and such a residual is a
lower bound. Note that the slicers are loaded by their own summer source and
clock driver rather than the shared ones of the lane, and that the replayed
decisions carry no memory of the last decision, which the model bench
measures (section 6.1). A run whose transient operating point fails under KLU
runs once more on the sparse solver
(`doc/notes/offset-bench-klu-operating-point.md`).
`doc/notes/offset-bench-run-time.md` gives the
bench's CPU against the former one, which ran a slicer run through three
trim codes per seed and two verifying passes.

The figures are listed in the following table (schematic netlists, the offset
bench of the sign-off run of `.ci/run` on a clean clone of commit c7a5f98,
whose figures are those of the run of commit 47b2b78 on the same cells).
Each error slicer sits behind its own `trim_dac_err` with its own loads.

| Figure | Limit | tt | ss | ff | ss, wload = 2 |
|---|---|---|---|---|---|
| Worst residual trip after calibration (mV) | ≤ 10 | 2.77 | 2.76 | 2.94 | 3.51 |
| Seeds calibrated of 30 |  | 30 | 30 | 30 | 30 |
| Residuals at the widest loop's reach, lower bounds |  | 0 | 0 | 0 | 0 |
| Seed and slicer of the worst residual |  | 13, ee | 19, ee | 5, ee | 19, ee |
| Calibrations |  | 4 | 4 | 4 | 4 |
| Runs integrated again |  | 0 | 0 | 0 | 0 |
| Bench CPU (s) |  | 523 | 511 | 581 | 510 |

Every seed calibrated at tt, ss and ff and at ss with doubled wire loads,
and the worst residual trip of any slicer of any seed is 2.77, 2.76 and
2.94 mV at tt, ss and ff and 3.51 mV at ss with doubled wire loads, against
10 mV: `residual_offset` and `residual_offset_wires` are met. The worst
residual sits on an error slicer at every setting, whose step of about
4 mV is the coarser. The summer code stood at its end stop in 1, 0 and 5
seeds at tt, ss and ff and passed its remainder to the trims. The largest
data trim code was 35, 31 and 46 of 63 at tt, ss and ff and the largest
error trim code 18, 14 and 23. With the trained error codes of the lane (36,
27 and 34, section 6.4), the error trim keeps room for the data level and
the largest offset at every corner. The sign-off run of commit fc1db94, on
the former slicer and error DAC, gave 2.77, 2.92, 2.23 and 2.35 mV with
every seed calibrated.

This is the third recorded attempt at the row. The first, the sign-off run
of commit 726235f with a binary trim DAC that swapped all of its cells with
the sign, left residuals at the loop's reach with 23, 27 and 15 of 30 seeds
calibrated (`doc/notes/trim_dac-monotonicity.md`). The second, runs by hand
of the segmented DAC before its fourth segment was joined to C5 and before
its range grew, calibrated 20, 28 and 14 seeds at tt, ss and ff and 27 at ss
with doubled wire loads; most failures there ended on cause 4, a trim at its
end stop (`doc/notes/trim_dac-segment-four.md`,
`doc/notes/slicer-offset-budget.md`). Both earlier attempts also ran the
slicer loops at a 2 ps step, which moved trips by up to 24 mV at ff
(`doc/notes/offset-bench-time-step.md`).

### 5.2 Lane at 16 Gb/s

The stretch bench `lane16` (`benches/lane16.py`) runs the lane bench at
16 Gb/s at tt: it sets `LANE_BIT_RATE` to 16e9 before anything reads the
rate, so the model is refitted with 125 ps clock periods, `rx_ctrl` is
trained on it with its word clock at 8 UI, and the transistor lane runs with
8 GHz bench clocks on the codes found. The cells are those of the 14 Gb/s
lane. The figures are listed in the following table (schematic and model, the
sign-off run of `.ci/run` on a clean clone of commit c7a5f98, beside the
lane bench at tt of the same run).

| Figure | 16 Gb/s | 14 Gb/s |
|---|---|---|
| PRBS-7 bit errors / bits compared | 0 / 416 | 0 / 400 |
| Inner eye about the trained thresholds (mV) | 232.7 | 247.8 |
| Inner eye, even / odd phase (mV) | 232.7 / 234.5 | 249.8 / 247.8 |
| Eye loss with the neighbour on (%) | −0.23 | 0.38 |
| Die rail ripple with the neighbour on (mVpp) | 25.7 | 25.8 |
| Lane energy (pJ/bit) | 0.286 | 0.321 |
| Model inner eye (mV) | 238.5 | 252.6 |
| Model against transistors (%) | 2.47 | 1.92 |
| Model adaptation time from reset (µs) | 3.39 | 3.36 |
| Model timing margin at 1e-12 (UI) | 0.802 | 0.816 |
| h1 fitted, even / odd phase (mV) | 13.08 / 13.07 | 6.66 / 6.35 |
| h1 placed (mV) | 16.34 | 7.44 |
| h1 miss, even / odd phase (data steps) | 2.19 / 2.20 | 0.52 / 0.73 |
| Level h1, even / odd phase (mV) | 15.05 / 14.97 | 8.02 / 6.75 |
| Model h1 fitted, even / odd phase (mV) | 14.70 / 14.61 | 7.50 / 7.43 |
| Precursor / tail, even phase (mV) | 5.53 / 16.2 | 4.46 / 16.4 |
| CK0 to sampling instant (UI) | 0.040 | 0.034 |
| Bench CPU (s) | 1153 | 1269 |

The lane keeps 233 mV of inner eye at 16 Gb/s, 15 mV less than at 14 Gb/s,
and the stretch row `rate_stretch` is met on this run. The energy per bit is
lower because the same bias currents carry more bits. Both phases' fitted
h1 miss the placement by 2.2 data steps, 3.3 mV, and stand in
`signoff/pending` as `h1_placement`. About 2.0 mV of it is the logic's
level h1, which reads 15.0 mV on the lane's own samples against 13.1 mV
fitted, and the model's fitted h1 lies 1.6 mV above the transistors'
(`doc/notes/h1-placement.md`).

### 5.3 Energy of the whole lane

The energy rows are judged on the sum of every block from the pads to the
16-bit words, at the typical corner at 14 Gb/s, over the quiet window of
128 bits (eight whole words). The lane bench at tt takes each part as
follows.

- The board supply of the transistor lane, through the package, with
  `clk_buf`, the demux and every DAC, as in every lane run.
- The 1:2 stage `rx_deser2` as its synthesised netlist on the kit's
  extracted cell SPICE in ngspice (`benches/deser2_spice.py`), on a supply
  of its own, its inputs driven by the lane's own CK1G75, DOUT and EOUT
  waveforms and its outputs loaded by one flop input and one wire each. The
  window and the two words after it are cut into five pieces of two words,
  which run side by side, each on the lane's record shifted by whole words
  behind a power-up and reset of its own. The DATA and ERR words of every
  piece must equal the Icarus replay's at every word read.
- The control logic `rx_ctrl` from OpenROAD's `report_power` on the routed
  design of the flow, run again by the lane bench in its own folder, at the
  typical RVT and LVT Liberty with the flow's SPEF. The activity comes from
  a VCD of the routed netlist in Icarus (`benches/cocotb/activity.py`):
  the logic is brought up on the model as in training, and in TRACK it takes
  508 words that replay two PRBS-7 periods of the lane's own DOUT and EOUT
  bytes, with the VCD over those words alone (`benches/ctrl_power.py`).
- The two legs of the bench clock, each as its source's v·i, which holds
  the 50 Ω source resistor's loss beside the power into `clk_buf`.

The parts are listed in the following table (the lane bench at tt of the
sign-off run named in section 11: the lane's schematic netlists, the 1:2
stage on the kit's extracted cell netlists, and the logic's routed layout).

| Part | Energy (pJ/bit) | Share (%) |
|---|---|---|
| Transistor lane, board supply | 0.321 | 55.1 |
| `rx_deser2` on the cell SPICE | 0.0163 | 2.8 |
| `rx_ctrl`, routed, with the lane's activity | 0.245 | 42.1 |
| Bench clock sources | 0.00019 | 0.03 |
| Whole lane | 0.582 | 100 |

The whole lane meets the 0.85 pJ/bit of the energy row and misses the
0.5 pJ/bit of the stretch row. `rx_ctrl` draws 3.43 mW, of which the
clock tree of its 1169 flops at 875 MHz and the flops' internal power are
most. The 1:2 stage's figure leaves out the source and drain junctions,
which the kit's cell netlists do not size. With the project's own junction
rule added it read 20% higher in a run by hand. The charge into the 1:2
stage's inputs comes from the PWL sources and is not in any part.

## 6. Model

### 6.1 Fitted blocks

The model in `model/` holds one file for each block, and `model/fit.py`
fits every block at the corner from block benches that it runs there
through the corner's own models and netlists. Nothing is carried from one run
to the next. The blocks and the benches they are fitted to are listed in the
following table.

| Block | File | Fitted from |
|---|---|---|
| Channel | `channel.py` | the leg impedances of `spice/channel.spice` in an AC run, chained with the driver and pads |
| Pads and termination | `termination.py` | the pad's input impedance in the front end's AC run (R and C of one leg) |
| CTLE | `ctle.py` | a rational fit (two zeros, three poles) of the AC run from pad to CTLE output, and an odd polynomial of its DC transfer under a differential sweep at the pads |
| Summer | `summer.py` | a rational fit of its load from the same AC run, the odd transfer of its pair, and a milder output curve separated by the DAC cases of the DC sweep |
| Tap DACs | `tap_dac.py` | the summer output shift at h2 and offset codes ±31 in the DC sweep, with their sign as measured |
| Slicers with trim | `slicer.py` | trips of data and error slicers at ±12 and ±6 codes on slow ramps through windows about the expected trips, rising after zeros and falling after ones, each trim DAC in its Thevenin form (level from an operating point, resistance and capacitance from two AC runs), clocked by `clk_buf` with the lane's bias: trim steps, trip at code 0 and the memory of the last decision; and the error slicer's trips at codes −16 to 56 in steps of 8, bisected on a static input as in `slicer_trim.sp`, as a table that the model interpolates |
| Slicer window | `aperture.py` | three slicers on `clk_buf` whose input steps from +a to −b one picosecond later each cycle, with b / (a + b) at 5%, 50% and 95%: the start, centre and end of the window over which the slicer weighs its input, about the CK0 crossing |
| Clock buffer | `clock.py` | the insertion delay of `clk_buf` in the same run, from the bench clock to CK180 |
| Decision path in time | `decision.py` | slicer, SR latch, `sel_mux` and `tap_dac` on a CK0 made by the last stages of `clk_buf`: the delay to the slicer output and to the DAC input against overdrive, the select and Y timing, the demux capture edge and the DAC's step at a `summer` output (section 6.7) |

`model/path.py` chains the blocks from the driver level to the summer output
at a chosen sampling instant: a linear pulse through channel, pads and the
linear CTLE, the CTLE's output curve, the summer pair's curve, the summer
load's dynamics and the output curve after the DAC currents. `model/lane.py`
turns the summer output into the decisions of both phases, with the
unrolled first tap, the h2 feedback from the model's own decisions, the
trims, 1 mV rms of input noise and 0.5 ps rms of clock jitter, and gives
`rx_ctrl` its words. `model/stateye.py` gives the inner eye and the bit error
rate against the sampling instant.

The fitted parameters at each corner are listed in the following table
(model bench `model` of the sign-off run of `.ci/run` on a clean clone of
commit c7a5f98). The fit takes the summer's own output common mode as the
slicers' input common mode.

| Figure | tt | ss | ff |
|---|---|---|---|
| CTLE DC gain (dB) | −5.89 | −5.10 | −6.31 |
| CTLE peaking at 7 GHz (dB) | 8.86 | 7.93 | 8.26 |
| Summer gain | 1.81 | 1.55 | 1.84 |
| Summer output common mode (V) | 0.518 | 0.458 | 0.578 |
| h2 LSB (mV) | 1.514 | 1.700 | 1.282 |
| Offset LSB, two cells (mV) | 3.029 | 3.406 | 2.561 |
| Data trim step (mV) | 1.487 | 1.777 | 1.281 |
| Error trim step at ±6 codes (mV) | 3.966 | 4.710 | 3.553 |
| Error trip at codes 16, 32 and 40, table (mV) | 62.2, 125.2, 157.4 | 73.6, 150.6, 191.9 | 54.7, 109.0, 135.8 |
| Slicer trip at code 0 (mV) | 0.49 | −0.00 | −0.00 |
| Slicer memory of the last decision (mV) | −0.55 | 0.05 | −0.12 |
| Slicer window start, centre and end after CK0 (ps) | 1.6, 5.6, 9.6 | 2.6, 8.6, 14.6 | 1.5, 4.5, 6.5 |
| clk_buf insertion delay (ps) | 26.3 | 33.9 | 21.4 |
| CPU time of the fit (s) | 233.5 | 233.3 | 250.7 |

With the trim DACs as transistors in the ramp deck and the ramps over
their whole span, the fit took 653 and 671 CPU s at tt and ff in the
sign-off run of commit 8b0250c and 694 s at ss in a run by hand of commit
6c99f40; its figures are the same within their
resolution (`doc/notes/model-fit-time.md`).

`.ci/run` holds the fitted data trim step at tt to 1.5 mV within 10%
(`tools/block_values.py`, which prints the step at every corner). The
error slicer's threshold follows the fitted table between its codes and
goes straight on from its end segments beyond them, and the stand-in codes
invert the same table. The error trip moves with the slicers' input common
mode: `slicer_trim.sp` drives its slicers at 0.50 V, where the summer sits
at 0.518, 0.458 and 0.578 V at tt, ss and ff, and at 0.50 V its error trip
at code 40 is 3.9% above the fitted table at tt, 6.5% below it at ss and
7.7% above it at ff. Both were therefore compared at the same common mode,
in the following table (model: the error table of the sign-off run of commit
47b2b78 at the summer's common mode, and the same fit run by hand at
0.50 V; transistors: `slicer_trim.sp` on the cells of commit 47b2b78, run by
hand at 0.50 V and on copies with `incm` set to the summer's common mode).

| Code | Common mode | tt model / transistors (mV) | ss (mV) | ff (mV) |
|---|---|---|---|---|
| 16 | summer's | 62.25 / 62.72 (−0.7%) | 73.61 / 74.04 (−0.6%) | 54.75 / 55.29 (−1.0%) |
| 32 | summer's | 125.23 / 126.42 (−0.9%) | 150.60 / 151.82 (−0.8%) | 108.99 / 110.20 (−1.1%) |
| 40 | summer's | 157.35 / 159.16 (−1.1%) | 191.87 / 193.70 (−0.9%) | 135.76 / 137.38 (−1.2%) |
| 16 | 0.50 V | 62.91 / 63.40 (−0.8%) | 71.02 / 71.42 (−0.6%) | 56.00 / 56.59 (−1.0%) |
| 32 | 0.50 V | 127.55 / 128.82 (−1.0%) | 142.10 / 143.16 (−0.7%) | 113.66 / 115.10 (−1.3%) |
| 40 | 0.50 V | 161.48 / 163.44 (−1.2%) | 177.65 / 179.40 (−1.0%) | 144.15 / 146.26 (−1.4%) |

Each slicer of the table deck has a clock chain of its own. With one first
inverter for all ten slicers the slower clock edge put the trips 1.7 to
4.5% below `slicer_trim.sp`, so the error trim's gain depends on the clock
edge by a few percent as well.

### 6.2 Agreement with the transistors

The lane bench compares the model's inner eye on the trained codes with the
transistors' inner eye in the quiet window, at the same corner, with the same
PRBS-7 and by the same definition (`agreement_pct`, section 5). The model
was also checked against a transistor run of the front end alone (driver,
channel, pads, CTLE and both summers with their DACs at code 0) on 300 bits
of PRBS-7, with both eyes taken about the same thresholds
(`python3 benches/model.py --front-end`, run by hand before the final cells
of the decision path, which the front end does not contain). The results are
listed in the following table (model against schematic).

| Corner | Transistor eye (mV) | Model eye (mV) | Difference | Sample error, rms / largest (mV) |
|---|---|---|---|---|
| tt | 251.5 | 257.9 | +2.5% | 2.4 / 4.8 |
| ss | 245.0 | 248.7 | +1.5% | 1.8 / 5.1 |

The model reads about 1.5% high on fast transitions (isolated bits,
2.9 mV rms) and within 0.4 mV on runs of seven.

### 6.3 Compression

The path compresses. At ss the summer's output over its input for a long run
of 0.146 V is 1.28 in the model's fit, against an incremental gain of 0.75
at that level, and the CTLE's split tails lose current on long runs. A
purely linear model of the same blocks reads 276 mV at tt in the front-end
comparison above, 10% above the transistors, with a sample error of 19 mV
rms, so the fitted curves are what bring the model within 2.5%.

The compression costs the lane no eye. It acts on long runs, whose samples
lie far from the thresholds, while the inner eye is set by the samples
nearest the thresholds, which come from short patterns at lower swing. The
thresholds are trained on the model, which carries the compression, so they
sit where the compressed levels put the sub-eye centres. The transistor
lane's inner eye at ss is 237.3 mV against the 40 mV row, and the model
agrees with it within 4.5% (section 5).

### 6.4 Margins and training

The model bench `model` (`benches/model.py`) fits the model at its corner,
chooses the sampling instant for the widest inner eye on codes from a direct
search, and trains `rx_ctrl` on the model from reset through calibration on
an idle line and adaptation on PRBS-7, for 50,000 words (57 µs). The
adaptation time runs from the release of reset to the last time any adapted
code (the six trims and both h2 codes) came within 2 LSB of its final code
and stayed there. A bring-up that does not end locked in TRACK, or a loop
that ends at its end stop, has not converged, and the bench then gives the
whole run as a lower bound. The timing margin is a model estimate: with the
trained codes fixed, the bit error rate of both phases is computed against
the sampling instant from the PRBS-7 samples with 1 mV rms of noise at the
pads (carried through the path's gain) and 0.5 ps rms of clock jitter
(through each sample's slope), and the margin is the width of the interval
about the chosen instant where it stays at or below 1e-12. The h2 feedback
and the mux follow the model's own decisions in time (section 6.7), and the
same figures with an instant h2 feedback from the sent bits stand beside
them.

The figures at each corner are listed in the following table (model,
the sign-off run of `.ci/run` on a clean clone of commit c7a5f98).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Adaptation time from reset (µs) | ≤ 50 | 3.36 | 4.83 | 3.44 |
| Timing margin at 1e-12 (UI, estimate) | ≥ 0.25 | 0.816 | 0.822 | 0.819 |
| Timing margin, instant h2 feedback (UI) |  | 0.816 | 0.825 | 0.819 |
| Inner eye, trained codes (mV) |  | 252.6 | 241.1 | 209.8 |
| Inner eye, instant h2 feedback (mV) |  | 252.5 | 243.1 | 209.8 |
| Inner eye, taps at zero (mV) |  | 240.7 | 209.1 | 191.3 |
| Inner eye with the slicer memory (mV) |  | 251.5 | 241.2 | 209.6 |
| Cursor sum (mV) |  | 217.7 | 222.6 | 191.6 |
| Pulse amplitude times DC gain (mV) |  | 217.1 | 222.0 | 191.1 |
| Bit launch to sampling instant (ns) |  | 6.4300 | 6.4327 | 6.4270 |
| Code TRIM_EA |  | 7 | 11 | 9 |
| Code TRIM_EB |  | −3 | −7 | −5 |
| Code TRIM_EE |  | 36 | 27 | 34 |
| Code TRIM_OA |  | 7 | 11 | 9 |
| Code TRIM_OB |  | −3 | −7 | −5 |
| Code TRIM_OE |  | 36 | 27 | 34 |
| Code H2_E |  | 0 | 0 | 3 |
| Code H2_O |  | 1 | 0 | 3 |
| Code OS_E |  | −1 | −1 | −1 |
| Code OS_O |  | −1 | −1 | −1 |

The error trims follow two data levels in turn, one block of words each
(`rtl/sslms.sv`): the level after a repeated bit and the level after a
transition, which lie 2 h1 apart. The table gives the code held at the end
of the run, while the training trace samples every 64 words, on the blocks of
the higher level. The error slicers' codes follow the model's error trip
table (section 6.1), and the data slicers sit at ±h1 from the levels through
GAIN_K (section 4.4).

The cursor sum matches the pulse amplitude times the path's DC gain, as it
must. The DFE does little on this channel. With the taps at zero the model's
inner eye is 240.7 mV against 252.6 mV adapted at tt, 209.1 against 241.1 mV
at ss and 191.3 against 209.8 mV at ff, so the adapted taps add 12 to 32 mV.
The adaptation took 3.4 to 4.8 µs against 2.6 to 3.9 µs in the run of commit
fc1db94, with the larger GAIN_K and the error table in the model.
`doc/bathtub_tt.png` shows the bit error rate against the sampling instant
at tt with the feedback in time and with the instant feedback, which lie on
one another there (model bench at tt of the sign-off run of commit c7a5f98).
`doc/training_tt.png` shows the codes against time at tt from the model bench
at tt of the sign-off run of commit 8b0250c, on the former slicer and trim
DAC.

### 6.5 CTLE setting on the model

The CTLE's Rs and Cs were scaled over a grid of six by six at ss, and at
every point the channel, pads, CTLE, summer and DAC steps of the model were
refitted to transistor runs of the changed CTLE (`make ctle-choice`, which
runs `tools/ctle_choice.py`). The sampling instant and codes come from the
model's direct search, without the logic. Selected points of that run are
listed in the following table (model, ss, a run by hand on the cells as they
stood at commit 64f0239, which added this section: the slicer's reset at
1 fin and the binary trim DAC, both before the present ones; the scan has
not been run again since, and the present setting's inner eye at ss is
241.1 mV in the sign-off run of commit c7a5f98). Rs and Cs are drawn values before
`rfac` and `cfac`.

| Rs (Ω) | Cs (fF) | DC gain (dB) | Peaking (dB) | Inner eye (mV) | Eye, taps at zero (mV) | Timing margin (UI) |
|---|---|---|---|---|---|---|
| 235 | 660 | −2.26 | 6.61 | 313.5 | 254.8 | 0.815 |
| 282 | 440 | −2.99 | 7.00 | 301.6 | 241.2 | 0.817 |
| 470 | 440 | −5.10 | 9.21 | 290.6 | 237.6 | 0.775 |
| 470 | 330 | −5.10 | 8.82 | 284.4 | 237.6 | 0.802 |
| 470 (present) | 220 | −5.10 | 7.93 | 248.7 | 212.5 | 0.781 |
| 658 | 220 | −6.45 | 9.38 | 256.5 | 224.9 | 0.792 |
| 235 | 165 | −2.26 | 3.97 | 211.4 | 109.1 | 0.681 |

The widest inner eye at ss, 313.5 mV, is at Rs = 235 Ω and Cs = 660 fF,
against 248.7 mV for the present setting. It keeps 6.64 dB of peaking at ss
and 7.50 dB at ff on the CTLE bench. The widest eyes come with less
degeneration, so the DC gain rises by up to 2.8 dB. The error slicer's level
then moves from about 37 to 46 of its 63 codes at ss before h1 and the
calibrated offset are added, h1 grows from 22 to 51 mV, and the offset at
the summer output grows with the gain.

Three settings of the scan were run in the transistor lane
(`doc/notes/ctle-setting-attempts.md`, by hand on the schematic). 235 Ω with
660 fF, 282 Ω with 440 fF and 470 Ω with 440 fF each pass every lane row at
ss, with inner eyes of 307.7, 293.3 and 281.9 mV against 242.9 mV. The widest
also passes every locked lane row at ff, but its odd phase misses the h1
placement there by 2.07 data steps. In the offset bench it calibrates
every seed with at most 4.06 mV left, and its summer offset DAC ends at
full scale in one seed at tt and four at ff, as the present setting's does
in one and five. 282 Ω with 440 fF also passes every lane row at ff, places
h1 within 1.86 steps there and within 1.96 steps at 16 Gb/s, and calibrates
every seed at tt and ff, but it is not the widest setting and has not run
the 14 Gb/s lane at tt. The present setting is kept, and the choice
stands in `signoff/pending` (`ctle_setting`). `doc/ctle_choice_ss.png` shows the grid.

### 6.6 Logic bench

The logic bench `logic` (`benches/logic.py`) fits the model at tt, then runs
`rx_ctrl` in Icarus through cocotb around it in thirteen cases, each
self-checking. Its cases are listed in the following table, with the result
of the sign-off run of `.ci/run` on a clean clone of commit c7a5f98 (`failures = 0`, `cases = 13`, `unknown_outputs = 0`).

| Case | Expectation | Result |
|---|---|---|
| reset | no X or Z on any output bit while RSTN is low and after its release | pass |
| idle_calibrates | an idle line with summer and slicer offsets drawn at 10 mV sigma per device calibrates, every residual trip within 2 trim steps | pass |
| summer_offset_60mv | 60 mV of summer offset on each phase calibrates | pass |
| trips_40mv_apart | data slicer trips 40 mV apart calibrate, and a summer offset beyond the summer code's range passes its remainder to the slicer trims | pass |
| saturating_offset | a slicer offset beyond its trim range ends on cause 4 | pass |
| prbs_busy | PRBS-7 on the line during calibration ends on cause 3 with CAL_BUSY set | pass |
| line_1010_no_idle_bit | a 1010 line without LINE_IDLE never starts calibration and ends on cause 2 | pass |
| all_zero_words | all-zero words give no lock and NO_DATA, while PRBS-7 locks | pass |
| timeout_bias, timeout_cal, timeout_adapt, timeout_track | each state's time-out ends on its own cause (1, 2, 5, 6) | pass, each |
| adaptation | from reset, every tap within 2 LSB of its final code within 50 µs and held 10 µs, h2 and the data thresholds near the model's own h2 and ±h1 | pass |

### 6.7 Decision feedback in time

The statistical eye, the bathtub and the timing margin take the second tap
from the model's own decisions, at the time that each reaches the DAC, with
the turns of earlier decisions still settling. `model/decision.py` fits the
decision path at every corner from three transistor runs of its cells, and
`model/stateye.py` runs the decisions of a periodic PRBS-7 through it, twice
over from a rested lane, and judges the second pass.

The three runs share one clock. CK0 comes from the last three stages of
`clk_buf`, driven by a 20 ps ramp, and carries three slicers, their muxes and
the divider, as on a lane phase. Two runs hold three slicers each at code 0,
with their inputs 1, 4 and 16 mV and 2, 8 and 60 mV past the trip that the
slicer fit found, turning every cycle, each through an SR latch and a
`sel_mux` with its select held into a `tap_dac` at +31. The third run holds
the summer output of a lane phase, with a `summer` on pads and CTLE at rest,
its two offset DACs at code 0 and the phase's three slicers, each with its
trim DAC at code 0 and its SR latch. A fourth slicer on CK0, 60 mV past its
trip, drives the node's `tap_dac` at +31 through a `sel_mux` whose B candidate is held low, so
that H turns twice through the slicer's candidate and then twice through the
select, which moves while CK0 is high. The same run holds an SR latch set just
after CK0 falls, so that Y is open when its candidate moves. The fitted
quantities are listed in the following table.

| Quantity | Definition |
|---|---|
| Slicer delay law | CK0 crossing to the first slicer output's fall, t0 + tau ln(60 mV / overdrive), for rising and falling decisions, with the bench's own trip error as a third fitted term |
| DAC input delay law | CK0 crossing to the later crossing of H and HB through a held select, in the same form |
| Select to DAC input | CK0 crossing to the later of H and HB when only the select turns, which takes effect at the CK0 fall |
| Y release | CK0 crossing to Y's crossing when the candidates have long settled, at the CK0 fall |
| Latch and latch to Y | slicer output to the later SR latch output, and latch output to Y while Y is open |
| Slicer reset | CK0 rise to CK0 fall, after which an unresolved slicer resets |
| Demux capture | CK0 crossing to the CK2 edge that the divider makes from it |
| DAC step | the summer output's response to each turn of H at +31 through a candidate, scaled from 0 to 1, from 20 ps before to 140 ps after the crossing of H |
| Select step | the same response to each turn of H through the select |

In the sampler, a data slicer takes its decision when its slicer delay at its
overdrive meets the deadline of its phase. The deadline is the earliest of
the slicer reset, the demux capture less the slicer-to-Y delay, and two UI
less that delay, when the other phase's select latch closes. An even decision
is captured on the CK2 edge after the next CK0 rise. An odd decision is
captured on the first CK2 edge after its Y moves, which comes a UI plus the
capture delay after its clock, so the odd phase has the earlier deadline. A
slicer that misses it leaves its latch at the last decision, and that
decision counts as lost. H follows the candidate that the DAC select latch
holds, which keeps the decision of three bits before until CK0 falls, so H
can pass the other candidate first. Each turn of H adds the DAC step, or the
select step for a turn that the select makes, scaled by the turn's level
difference, to the summer output, and the slicer sees it
at its window's centre (section 6.1). The inner eye subtracts from each
margin the overdrive below which a decision misses its deadline, and the
bathtub counts as an error every noisy decision that lands within that
overdrive of its threshold.

The fitted decision path at each corner is listed in the following table
(model bench `model` of the sign-off run of `.ci/run` on a clean clone of
commit c7a5f98, schematic). The model bench does not print the select step,
whose settling at ss is given further below. Delays run from the CK0 crossing, and the late overdrive is
the least overdrive with which a decision still meets its phase's deadline.

| Figure | tt | ss | ff |
|---|---|---|---|
| Slicer delay at 60 mV, rising / falling (ps) | 30.4 / 29.4 | 42.6 / 41.6 | 23.5 / 22.8 |
| Slicer tau, rising / falling (ps) | 2.13 / 2.34 | 3.00 / 2.95 | 1.62 / 1.56 |
| Largest residual of the slicer law, rising / falling (ps) | 0.28 / 0.57 | 0.39 / 0.32 | 0.24 / 0.17 |
| DAC input delay at 60 mV, rising / falling (ps) | 72.6 / 61.4 | 99.5 / 84.6 | 57.3 / 48.1 |
| Select to DAC input, rising / falling (ps) | 93.0 / 93.7 | 101.1 / 103.8 | 88.5 / 88.6 |
| Y release, rising / falling (ps) | 77.9 / 82.4 | 81.6 / 87.5 | 76.1 / 79.6 |
| Slicer output to latch output (ps) | 28.7 | 38.4 | 23.3 |
| Latch output to Y while open, rising / falling (ps) | 13.2 / 26.7 | 19.1 / 36.2 | 9.9 / 20.9 |
| Slicer reset after the CK0 rise (ps) | 68.8 | 68.2 | 69.1 |
| CK0 rise to CK2 edge (ps) | 41.0 | 58.1 | 31.2 |
| DAC step settled to 5%, rising / falling (ps) | 14 / 37 | 23 / 35 | 11 / 37 |
| Late overdrive, even / odd phase (µV) | 0.00285 / 0.438 | 11.8 / 1002 | 3.76e-08 / 2.71e-05 |
| Decisions not taken in the fit's runs | 1 | 0 | 0 |

The slicer takes 23 to 43 ps at 60 mV and adds 1.6 to 3.0 ps for every
factor of e less overdrive, so 1 mV costs 6 to 12 ps more than 60 mV. The
select reaches the DAC input 89 to 104 ps after the clock, and the DAC step
on the lane's summer node settles within 37 ps of it (its falling step
overshoots by about 5%), so at ss the second tap has settled by about
139 ps against the next sample's window centre 151 ps after the clock. The
even phase's deadline is the slicer's reset, 68 to 69 ps after the rise. The
odd phase's is its demux capture: the CK2 edge comes 32 to 59 ps after the
next CK0 rise, while Y follows a late slicer by 44 to 75 ps in its slower
direction, which leaves the
slicer 55 to 59 ps. At ss this gives the odd phase a late overdrive of
1.0 mV, while at tt and ff it is below 1 µV.

The model's eye and timing margin with the feedback in time and with the
instant feedback are listed in the following table (the same run).

| Figure | tt | ss | ff |
|---|---|---|---|
| Inner eye, feedback in time / instant (mV) | 252.6 / 252.5 | 241.1 / 243.1 | 209.8 / 209.8 |
| Timing margin, feedback in time / instant (UI) | 0.816 / 0.816 | 0.822 / 0.825 | 0.819 / 0.819 |
| Wrong / lost decisions without noise | 0 / 0 | 0 / 0 | 0 / 0 |
| Fit CPU (s) | 233.5 | 233.3 | 250.7 |
| Bench CPU (s) | 269.0 | 268.2 | 285.4 |

The feedback in time changes the trained eye by at most 0.03 mV at tt and
ff and by 2.0 mV at ss, which is twice the odd phase's late overdrive, and
the timing margin by at most 0.003 UI. The trained h2 codes are 0 to 3, so the DAC's
residue is small. Where the second tap is large, its residue costs more
(section 6.8). The three decision runs add about 130 CPU s to the fit of
each corner in runs by hand. The fit of the sign-off run of commit c7a5f98
took 233 to 251 CPU s, against 253 to 281 s in that of commit 0cfa713.

The present third deck, with the phase's slicers on the summer output and
the select step, gave the figures at ss in the following table, beside the
deck of commit b5bd219 (fit at ss through `model/fit.py` by hand, schematic,
2026-12-23, both decks side by side).

| Figure at ss | Deck of commit b5bd219 | Present deck |
|---|---|---|
| DAC step settled to 5%, rising / falling H (ps) | 24 / 22 | 23 / 35 |
| Select step settled to 5%, rising / falling H (ps) | none | 22 / 19 |
| Largest DAC step past its final level, rising / falling H | 2.0% / 1.0% | 1.3% / 5.4% |
| Largest select step past its final level, rising / falling H | none | 3.6% / 3.5% |
| Select to DAC input, rising / falling (ps) | 101.0 / 103.4 | 101.1 / 103.8 |
| Y release, rising / falling (ps) | 81.3 / 87.2 | 81.6 / 87.5 |
| CK0 rise to CK2 edge (ps) | 58.7 | 58.1 |
| Late overdrive, odd phase (µV) | 812 | 1002 |
| Decision runs, CPU (s) | 101.3 | 113.7 |
| Whole fit, CPU (s) | 293.6 | 298.5 |

On the slicer loads the DAC step for a falling H overshoots by 5.4% at 31 ps,
which puts its 5% settling at 35 ps. The select step rises more slowly in
its first 15 ps and overshoots by 3.6% at 35 ps. At the next sample of its
phase, 48 to 50 ps after a select turn, it stands 0.5 to 1.0% past its
final level. The select, release and capture
times moved by less than 0.7 ps, and the earlier capture edge raised the odd
phase's late overdrive to 1.0 mV. The fit costs 1.7% more CPU than on the
previous deck, and its decision runs 12% more
(`doc/notes/forced-tap-present-cells.md`).

### 6.8 Model against the transistor lane where the feedback is large

Two make targets compare the model with the transistor lane at ss where
the decision feedback matters most. Each takes one model run for the trained
codes, the sampling instant and the thresholds, then runs short transistor
lanes that hold the flight, the settling bits, the quiet eye window of
128 bits and the pipeline (`benches/lane_scan.py`, `SCAN_WORKERS` lanes at a
time). Each eye is the worse phase's inner eye about the thresholds that the
case's own codes give, and the model's eye comes from the feedback in time on
exactly the codes that the lane ran. The model must agree within 20% of the
transistors' eye.

`make forced-tap` forces the second tap to +31 and to −31 codes in both
phases, and separately moves each phase's two data thresholds to twice the
trained half-spacing about their centre (trim codes 20 and −16 for 11 and −7).
The results are listed in the following table (make forced-tap by hand,
schematic and model, 2026-12-23).

| Case | Transistor eye, worse (even / odd) (mV) | Model eye, worse (even / odd) (mV) | Agreement |
|---|---|---|---|
| h2 at +31 | 137.98 (137.98 / 139.84) | 135.87 (137.85 / 135.87) | 1.5% |
| h2 at −31 | 137.02 (137.02 / 140.29) | 144.25 (146.23 / 144.25) | 5.3% |
| Thresholds twice as far apart | 210.91 (210.91 / 214.50) | 219.46 (221.44 / 219.46) | 4.1% |

Every case agrees within the limit. With the instant feedback the model gives
137.55 and 146.26 mV for h2 at +31 and −31. The feedback in time costs 1.7
and 2.0 mV, about the odd phase's late overdrive of 1.0 mV on both sides of
the eye. The transistors' two eyes differ by 1.0 mV and the model's by
8.4 mV.

`python3 benches/lane_scan.py sides` reads a finished forced-tap run again.
It gives the least margin of each side of the two sub-eyes, the ones and the
zeros after a one and after a zero, for the transistors' quiet window and
the model's timed samples, and fits cursors on both at the window's bits.
Twice the least side is each eye. The sides at ±31 are listed in the
following table (make forced-tap by hand, schematic and model, 2026-12-23,
read by `lane_scan.py sides`), with the least side of each eye in bold.

| Side (mV) | +31 transistors | +31 model | −31 transistors | −31 model |
|---|---|---|---|---|
| Ones after a one | 71.63 | 76.79 | **68.51** | 73.85 |
| Zeros after a one | 78.81 | 76.63 | 74.95 | 74.53 |
| Ones after a zero | 69.92 | **67.94** | 71.53 | **72.13** |
| Zeros after a zero | **68.99** | 73.93 | 70.14 | 75.85 |

The model's h1 is 16.4 to 16.5 mV against the transistors' 13.1 to 13.8 mV
in the three cases, and its first precursor 3.2 mV against 4.9 mV, while h2
and the tail of cursors 3 to 12 agree within 0.8 mV. The thresholds sit at
the model's h1, so the transistors' outer sides, the ones after a one and
the zeros after a zero, are 4.3 to 5.7 mV narrower than the model's and set
their eye at both codes. The model's eye is set by the ones after a zero,
whose least margin follows the sign of h2 through the bit patterns that
PRBS-7 offers with each sign, and which lies 4.2 mV lower at +31. With the
transistors' h1 and precursor in the model's instant samples, its eyes at
+31 and −31 lie 0.9 mV apart, as the transistors' do. The select step does
not change the model's eye at either code. The model's h1 lies above the
transistors' at every corner, at ss by 2.7 to 2.8 mV on the full lane
(section 5, `doc/notes/h1-placement.md`), and the trace is in
`doc/notes/forced-tap-present-cells.md`.

`make phase-sweep` moves the sampling clock by −0.3 to +0.3 UI in steps of
0.1 UI on the trained codes, and plots the margin scan in
`doc/phase_sweep.png`. The results are listed in the following table
(make phase-sweep by hand, schematic and model, 2026-12-23). The CK0 column
gives the measured mean phase of the CK0 rises in the window against the
model's instant.

| Shift (UI) | CK0 (UI) | Transistor eye, worse (even / odd) (mV) | Model eye, worse (even / odd) (mV) | Agreement |
|---|---|---|---|---|
| −0.3 | −0.271 | 122.15 (140.39 / 122.15) | 116.06 (118.04 / 116.06) | 5.0% |
| −0.2 | −0.171 | 181.31 (198.34 / 181.31) | 174.21 (176.19 / 174.21) | 3.9% |
| −0.1 | −0.070 | 224.48 (238.55 / 224.48) | 216.57 (218.55 / 216.57) | 3.5% |
| 0 | +0.029 | 242.89 (242.89 / 243.56) | 241.06 (243.04 / 241.06) | 0.8% |
| +0.1 | +0.129 | 219.84 (219.84 / 223.22) | 230.81 (232.79 / 230.81) | 5.0% |
| +0.2 | +0.229 | 181.22 (181.22 / 183.93) | 192.58 (194.56 / 192.58) | 6.3% |
| +0.3 | +0.329 | 121.67 (121.67 / 124.35) | 133.27 (135.25 / 133.27) | 9.5% |

Both eyes peak at the chosen instant. A parabola through the three largest
points puts the transistors' peak at −0.006 UI (242.95 mV) and the model's at
+0.021 UI (241.79 mV), so the sampling phase that the model hands to the lane
lies within 0.03 UI of the transistors' best. The model falls off more
slowly on the late side, by up to 11.6 mV at +0.3 UI, and every step agrees
within 10%.

Both targets ran by hand one after the other, two lanes at a time, on the
cells of commit b5bd219 and the present model. The forced-tap target took
2092 CPU s and the sweep 3989 CPU s. Each short lane took 503 to 610 CPU s and
each model run's fit 248 to 278 CPU s. Every transistor eye is the same to
0.01 mV as in the runs on the cells of commit 26fba3c. The results stand in
`build/scan/forced-tap` and `build/scan/phase-sweep` of the machine that ran
them, and the PNG is committed.

## 7. Published arrangement

The model runs the arrangement of "Why equalization now matters more than
ever" (section "Different approaches", Figure 4), a two-tap FFE before a
one-tap DFE, on the channel, pads, summer and slicers fitted at each corner,
with 1 mV rms of noise at the pads and 0.5 ps rms of jitter on the sampling
clock (`model/published.py`). Its taps adapt from zero by sign-sign LMS on
the model's own decisions.

The caption of Figure 4 does not say which of the two FFE taps carries the
main cursor, so the model runs two readings. The textbook reading takes the
main tap on the undelayed input, as the transversal filter of the article's
Figure 3 does, and its second tap one UI later acts on the first
post-cursor beside the DFE tap. The pre-cursor reading takes the main tap
one UI late, so the undelayed tap acts on the first pre-cursor. The model
bench prints the textbook reading as `published_*` and the pre-cursor
reading as `published_pre_*`.

### 7.1 Arrangement on the model

The summer pair takes the FFE output where the lane's summer takes the CTLE
output, and the DFE tap is the summer's h2 DAC cell fed by the previous
decision. The equations of both readings are listed in the following table,
with x the differential pad voltage, T one UI (71.4 ps) and S the fitted
summer pair, load and output curve.

| Block | Textbook reading | Pre-cursor reading |
|---|---|---|
| FFE | v(t) = c_main · x(t) + c_post · x(t − T) | v(t) = c_main · x(t − T) + c_pre · x(t) |
| Bit seen by the second tap | n − 1 | n + 1 |
| Summer and DFE | y[n] = S(v) − h1 · (2 d[n−1] − 1) | y[n] = S(v) − h1 · (2 d[n−1] − 1) |
| Data slicer | d[n] = 1 when y[n] lies above its trip | d[n] = 1 when y[n] lies above its trip |
| Error slicer | e[n] = 1 when y[n] lies above the data level L | e[n] = 1 when y[n] lies above the data level L |

The main tap c_main is fixed at the CTLE's fitted DC gain. The second tap
has an LSB of c_main / 64 and a range of ±63 codes. In the textbook reading
the second tap adds c_post times the pulse one UI late to every cursor, so
besides the first post-cursor it also shortens the cursors after it, which
the one-tap DFE can't reach. Each data slicer's trip moves with its own
last decision by the fitted slicer memory.

### 7.2 Adaptation

Every bit decided as a one is an event, and each tap steps by a majority
vote over 32 events, as the lane's logic does for h2 and the data level.
The rules of both readings are listed in the following table.

| Tap | Textbook reading | Pre-cursor reading | LSB | Range |
|---|---|---|---|---|
| Data level L | sign(e) | sign(e) | error trim step | ±63 codes with calibration |
| DFE tap h1 | sign(e) · (2 d[n−1] − 1) | sign(e) · (2 d[n−1] − 1) | h2 DAC step | ±31 codes |
| FFE second tap | −sign(e) · (2 d[n−1] − 1) | −sign(e) · (2 d[n+1] − 1) | c_main / 64 | ±63 codes |
| FFE main tap | fixed | fixed | | |

A forward tap adds its input and the feedback tap subtracts its decision,
so the FFE second tap steps against the sign of its vote.

In the textbook reading the FFE post tap and the DFE tap follow the same
vote, so a loop that steps both at once sees only their sum at the first
post-cursor. On the model such a joint loop neither drifted nor failed to
settle, because both taps step together on every vote. It settled at equal
and opposite codes. Their split is set by the ratio of the two LSBs and by
the start codes, not by the eye, as the test
`test_sslms_joint_post_and_dfe_taps_split_by_their_lsbs` shows on a known
pulse. The split that the joint loop reached on the fitted model is listed
in the following table beside the staged loop described below. These
figures come from `build/published2/dev/readings.py`, run by hand on the
fitted parameters of each run folder `build/published2/<corner>` of
section 7.3 (the model fitted to the schematic netlists), with its output in
`build/published2/dev/joint-<corner>`.

| Corner | Joint c_post and DFE (codes) | Joint inner eye (mV) | Staged c_post and DFE (codes) | Staged inner eye (mV) |
|---|---|---|---|---|
| tt | −14, +14 | 112.3 | −33, +1 | 140.3 |
| ss | −14, +14 | 111.5 | −34, −1 | 141.4 |
| ff | −14, +14 | 99.3 | −32, 0 | 128.3 |

The textbook reading therefore adapts in two stages. The FFE post tap and
the level adapt first with the DFE tap held at zero, then the post tap is
held and the DFE tap and the level adapt on what remains. The post tap goes
first because its copy of the pulse one UI late also shortens the later
cursors, and the DFE tap then takes the residual that the post tap's LSB
leaves. The pre-cursor reading's taps follow different votes and adapt in
one stage.

Each stage steps by 1 LSB until no code has moved by more than 1 LSB over a
window of 16 updates, and it must settle within 1024 updates of its start.
A stage that does not settle raises an error, and the bench then fails
without printing that reading's figures. After the last stage settles, its
taps track at 1/16 LSB for 2048 further updates. The runs use seed 1 and count updates, not time.

The sampling instant is chosen as it is for the lane, for the widest inner
eye over 33 instants in one UI about the main tap's peak, on direct taps (a
second tap that zeroes its linear cursor and a DFE tap from a regression on
the previous bit). The inner eye and the timing margin follow the
definitions of section 6.4, with the DFE tap subtracted at the summer
output.

### 7.3 Comparison with Bantra

The model bench prints both readings at every corner. Its figures in the
sign-off run of `.ci/run` on a clean clone of commit c7a5f98, on the
present cells, are listed in the following table (model). Only Bantra's own
eye and margin differ from the run of commit 47b2b78, because they take the
second tap in time.

| Figure | tt | ss | ff |
|---|---|---|---|
| Bantra inner eye, trained codes (mV) | 252.6 | 241.1 | 209.8 |
| Bantra timing margin at 1e-12 (UI, estimate) | 0.816 | 0.822 | 0.819 |
| Textbook reading, inner eye (mV) | 140.9 | 140.4 | 128.3 |
| Textbook reading, timing margin (UI, estimate) | 0.769 | 0.766 | 0.766 |
| Textbook reading, c_main / c_post | 0.508 / −0.254 | 0.556 / −0.295 | 0.484 / −0.249 |
| Pre-cursor reading, inner eye (mV) | 79.9 | 78.1 | 69.6 |
| Pre-cursor reading, timing margin (UI, estimate) | 0.511 | 0.478 | 0.514 |
| Pre-cursor reading, DFE tap (mV) | 34.8 | 34.0 | 32.0 |

The three tables that follow, and every other figure of sections 7.1 and
7.2, come from runs by hand on an earlier design: the binary trim DAC with
5 kΩ loads, before the present one (section 4.4). They are kept for the
detail that the sign-off run does not print.

Each figure in the three tables below comes from the model bench `model`,
run by hand at its corner with `LANE_CORNER=<corner>
BENCH_DIR=build/published2/<corner> python3 benches/model.py` on the model
fitted to the schematic netlists at that corner. The Bantra column gives
the bench's own figures on the codes that `rx_ctrl` trained, the textbook
column its `published_` figures and the pre-cursor column its
`published_pre_` figures. The netlists of these runs held the slicer's
reset devices NP3 and NP4 at 2 fins and NP5 and NP6 at 3 fins, as
`cells/slicer.sch` stood when they ran, against 1 fin each at commit
4f1cf8a.

The figures at tt are listed in the following table (run folder
`build/published2/tt`).

| Figure | Bantra | Textbook reading | Pre-cursor reading |
|---|---|---|---|
| Inner eye (mV) | 252.8 | 140.3 | 80.7 |
| Timing margin at 1e-12 (UI, estimate) | 0.817 | 0.770 | 0.507 |
| Linear equaliser | CTLE, DC gain −5.89 dB, peaking 8.86 dB | FFE, c_main 0.508, c_post −0.262 (−33 LSB) | FFE, c_main 0.508, c_pre −0.0635 (−8 LSB) |
| First post-cursor tap (mV) | 8.47, unrolled | 1.51, direct (1 LSB) | 34.8, direct (23 LSB) |
| Second post-cursor tap (mV) | 0 and 1.51 (H2_E 0, H2_O 1) | none | none |
| Sampling instant after bit launch (ns) | 6.4300 | 6.4362 | 6.5188 |
| Adaptation | 2.78 µs of `rx_ctrl` training | settled after 80 and 96 updates | settled after 48 updates |

The figures at ss are listed in the following table (run folder
`build/published2/ss`).

| Figure | Bantra | Textbook reading | Pre-cursor reading |
|---|---|---|---|
| Inner eye (mV) | 248.2 | 141.4 | 77.2 |
| Timing margin at 1e-12 (UI, estimate) | 0.824 | 0.768 | 0.472 |
| Linear equaliser | CTLE, DC gain −5.10 dB, peaking 7.93 dB | FFE, c_main 0.556, c_post −0.295 (−34 LSB) | FFE, c_main 0.556, c_pre −0.0955 (−11 LSB) |
| First post-cursor tap (mV) | 17.8, unrolled | −1.70, direct (−1 LSB) | 34.0, direct (20 LSB) |
| Second post-cursor tap (mV) | 0 and 0 (H2_E 0, H2_O 0) | none | none |
| Sampling instant after bit launch (ns) | 6.4327 | 6.4392 | 6.5240 |
| Adaptation | 4.97 µs of `rx_ctrl` training | settled after 64 and 80 updates | settled after 48 updates |

The figures at ff are listed in the following table (run folder
`build/published2/ff`).

| Figure | Bantra | Textbook reading | Pre-cursor reading |
|---|---|---|---|
| Inner eye (mV) | 206.2 | 128.3 | 71.2 |
| Timing margin at 1e-12 (UI, estimate) | 0.814 | 0.771 | 0.513 |
| Linear equaliser | CTLE, DC gain −6.31 dB, peaking 8.27 dB | FFE, c_main 0.484, c_post −0.242 (−32 LSB) | FFE, c_main 0.484, c_pre −0.0529 (−7 LSB) |
| First post-cursor tap (mV) | 7.64, unrolled | 0, direct (0 LSB) | 30.8, direct (24 LSB) |
| Second post-cursor tap (mV) | 2.56 and 3.85 (H2_E 2, H2_O 3) | none | none |
| Sampling instant after bit launch (ns) | 6.4270 | 6.4352 | 6.5156 |
| Adaptation | 2.63 µs of `rx_ctrl` training | settled after 64 and 80 updates | settled after 48 updates |

Bantra's first tap is half the distance between the thresholds selected
after a one and after a zero. The updates of the published readings count
from the start of the run, with one figure for each stage. The taps of
every run settled, and no code moved by more than 1 LSB in the 2048 updates
at the fine step.

The slicer's reset devices change the fitted slicer memory at ss from
9.46 mV (1 fin each) to 0.54 mV (2 and 3 fins), while the memory at tt and
ff stays within 0.14 mV either way. The figures on the fits with 1 fin each
are listed in the following table. The Bantra column comes from the model
bench run by hand in `build/published/<corner>` on commit 4f1cf8a with the
first version of `model/published.py`, and the two readings from
`build/published2/dev/readings.py` run by hand on that folder's fitted
parameters (results in `build/published2/dev/committed-<corner>`), both on
the model fitted to the schematic netlists.

| Corner | Bantra eye (mV) and margin (UI) | Textbook reading eye (mV) and margin (UI) | Pre-cursor reading eye (mV) and margin (UI) |
|---|---|---|---|
| tt | 252.8, 0.817 | 140.3, 0.770 | 80.7, 0.507 |
| ss | 232.7, 0.797 | 132.9, 0.767 | 75.1, 0.361 |
| ff | 206.2, 0.814 | 128.3, 0.771 | 71.2, 0.514 |

### 7.4 Changes from the published design

The published arrangement is a two-tap FFE with analog delay elements
before a one-tap DFE. Bantra changes it as follows.

1. The FFE became a CTLE. An analog delay line is set by component values
   that track neither process nor the data rate (section "Synchronous
   versus asynchronous delays" of the same article), so its taps drift off
   the bit period. The CTLE has no delay to align, and its zero and poles
   are characterised at each corner.
2. The first DFE tap is loop-unrolled. At 0.70 V a direct first tap can't
   subtract its decision within the 71.4 ps bit at the slow corner, so both
   candidates are sliced and the other phase's decision picks one.
3. The DFE is half-rate with a second, direct tap, which has two UI to
   settle.
4. Adaptation is sign-sign LMS on chip, as the article asks of adaptation
   that must be stable and built in (section "Adaptation algorithms").

The model runs the published arrangement with the following changes. Items
5, 6 and 9 favour the published arrangement.

5. The FFE delay is an ideal delay of one UI at every corner, because the
   project has no delay-line cell to fit. A real delay line drifts with
   process and temperature (item 1).
6. The FFE is linear, noiseless and without bandwidth limit, because no FFE
   cell exists to fit. Its noise gain on the pad noise is counted. The
   published design has no CTLE, and none is used.
7. The FFE main tap has the CTLE's fitted DC gain at the corner, so the
   summer meets the long-run levels that its curves were fitted over. The
   article gives no tap gain.
8. Both readings of the two FFE taps are run, because the caption of
   Figure 4 does not say which tap is the main one. The textbook reading is
   the one that the bench prints first.
9. The DFE tap is subtracted at the summer output at once, as a statistical
   model takes a DFE. It uses the h2 DAC cell with its fitted step. On
   transistors a direct first tap would not settle in time (item 2).
10. Slicing is half-rate with the fitted StrongARM slicers, one data slicer
    and one error slicer on each phase, each remembering its own last
    decision by the fitted amount, because the slicers were fitted on the
    half-rate clock. Their trims sit at the calibration code for the fitted
    trip, and the offset DACs stay at zero, because the model bench runs
    without mismatch.
11. The article gives no adaptation rule. The taps follow Bantra's
    sign-sign rule with one data level instead of the L11 and L10 pair,
    because a direct first tap leaves a single level for a one, so the
    error slicer does not dwell.
12. In the textbook reading the FFE post tap adapts before the DFE tap and
    is then held (section 7.2), because both follow the same vote and a
    joint loop leaves their split to the LSBs.

### 7.5 What the comparison shows

The figures of this section come from the runs by hand of section 7.3 on
the binary trim DAC. In the sign-off run of commit 47b2b78 the textbook
reading's eye is 1.8 times the pre-cursor reading's and its timing margin
0.25 to 0.29 UI wider, and Bantra's eye is 1.6 to 1.8 times the textbook
reading's with 0.05 to 0.06 UI more margin.

The textbook reading opens the eye about 1.7 to 1.8 times as wide as the
pre-cursor reading at every corner (140.3 against 80.7 mV at tt, 141.4
against 77.2 mV at ss and 128.3 against 71.2 mV at ff), and its timing
margin is 0.26 to 0.30 UI wider. Its post tap settles at −32 to −34 LSB,
about half the main tap, so the FFE takes the whole first post-cursor and
leaves the DFE tap within 1 LSB of zero. The same copy of the pulse one UI
late falls on the later cursors, so the cursors from the second
post-cursor on add up to 19 to 21 mV at the summer output. In the
pre-cursor reading the DFE tap takes the first post-cursor and nothing
reaches the rest of the tail, which adds up to 60 to 67 mV. The post tap
raises the rms noise gain from the pads by about 12 %, which costs little
at 1 mV rms.

Bantra keeps the wider eye and the wider timing margin at every corner,
with 1.6 to 1.8 times the textbook reading's eye and 0.04 to 0.06 UI more
margin. Most of the difference in eye is gain ahead of the summer. The
textbook reading's main cursor at the summer output is 78 to 88 mV against
133 to 160 mV for Bantra, because its main tap is held at the CTLE's DC
gain and the post tap takes about half of it back at low frequency, while
the CTLE's peaking adds gain near the bit rate. Against its own main cursor
the textbook reading's eye is about as open as Bantra's. The linear cursors
and noise gains of this section come from `build/published2/dev/cursors.py`,
run by hand on each run folder of section 7.3 (output in
`build/published2/dev/cursors-<corner>.txt`), on the model fitted to the
schematic netlists.

The model favours the published arrangement with an ideal delay, a
noiseless FFE and a DFE tap that settles at once. On transistors the
published arrangement would also need the delay line and the direct first
tap that Bantra avoids (items 1 and 2 of section 7.4).

## 8. Wire-load study

On ASAP7 nothing analog is drawn, so the layout step of this lane is a
study of its wiring. Every net of the summer, tap DACs, slicers and trim
DACs carries a wire capacitance of `cwire * cfac * wload`, and the study
runs the lane at ss with `wload` at 1, 1.5, 2 and 3 (`make wire-load`,
`tools/wire_load.py`). At each wire load the model is refitted to the block
benches, `rx_ctrl` is trained on it, the transistor lane runs on the trained
codes as in section 5, and the offset bench runs its 30 seeds as in
section 5.1. The figures are listed in the following table (schematic
netlists, the study run by hand on the cells and benches of commit
fc1db94, run folders `build/wire_load/wload_<w>/lane` and
`build/wire_load/wload_<w>/offset`, `doc/wire_load.csv`). The study was not
run again on the replica trim pair and error trim DAC of commit 47b2b78,
whose lane and offset bench at ss with `wload = 2` are in sections 5 and
5.1.

| wload | Bit errors / bits | Inner eye, transistors (mV) | Inner eye, model (mV) | Agreement (%) | Worst residual (mV) | Seeds calibrated | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|
| 1 | 0 / 416 | 237.3 | 247.9 | 4.46 | 2.92 | 30 of 30 | 0.295 |
| 1.5 | 0 / 416 | 236.5 | 247.7 | 4.76 | 2.74 | 30 of 30 | 0.297 |
| 2 | 0 / 416 | 236.4 | 244.2 | 3.32 | 2.35 | 30 of 30 | 0.297 |
| 3 | 15 / 416 | 241.6 | 234.3 | 3.05 | 1.73 | 30 of 30 | 0.300 |

Every figure at `wload` 1 and 2 equals the sign-off run's at ss and at ss
with `wload = 2` (section 5), as the benches are the same. The inner eye and
the residual offset hardly move with the wire load, and the model follows
the transistors' eye within 5% at every load. At three times the wire load
the lane made 15 errors in 416 bits with its eye open, against 13 on the
former decision path (commit 01f4d7e). There the decision path runs out of
time at ss: the slicer and its SR latch need about the whole high phase of
the clock (`doc/notes/decision-path-wload3.md`), and the second-tap loop
takes 144.1 ps against 142.9 ps (section 4.5). The rows at twice the wire
load are judged at ss with `wload = 2` in the sign-off run named in the
README, whose figures section 5 gives. In that run the model's eye at ss
with `wload = 2` is 213.9 mV, 11.8% below the transistors' 242.5 mV,
against 218.7 mV in the sign-off run of commit 0cfa713, whose model fitted
the DAC step on a lighter load. In that run of commit 0cfa713 its slicer
needed 50 ps at 60 mV against 43 ps with `wload = 1`, so an odd decision had
to clear its threshold by 11.3 mV to reach the demux capture in time
(section 6.7), which
is the same shortage of time that made the errors at three times the wire
load.

`doc/wire_load.png` shows the inner eye of the model and of the transistors
and the worst residual offset against the wire load.

## 9. Corners and crossed corners

The locked corners pair the slow process with 105 °C and the fast process
with 0 °C, because the ASAP7 cards slow down when hot. The specification's
ranges also allow the crossings listed in the following table, each of which
was run once on every block bench, outside CI, by `make crossed`
(`benches/crossed.py`). Every corner has `cwire = 0.15e-15` and `wload = 1`.

| Corner | Process | VDD (V) | Temperature (°C) | rfac | cfac |
|---|---|---|---|---|---|
| tt | tt | 0.70 | 25 | 1.00 | 1.00 |
| ss | ss | 0.665 | 105 | 1.15 | 1.10 |
| ff | ff | 0.735 | 0 | 0.85 | 0.90 |
| ss_cold | ss | 0.665 | 0 | 1.15 | 1.10 |
| ff_hot | ff | 0.665 | 105 | 0.85 | 0.90 |
| ss_rc_fast | ss | 0.665 | 105 | 0.85 | 0.90 |
| ff_rc_slow | ff | 0.735 | 0 | 1.15 | 1.10 |

The front-end benches ran on the final front-end cells, and the decision-path
benches (`mux_hold`, `demux`, `clk_buf`) were run again on the final
`sel_mux` and `clk_div` (section 9.3). The figures come from the schematic
netlists, in runs by hand of `make crossed` on the cells as they stood at
commit 64f0239, which added this section: the slicer's reset devices at
1 fin and the binary trim DAC with 5 kΩ loads, both before the present
ones (section 4.4). The front-end cells have not changed since, and their
CTLE peaking and return loss at tt, ss and ff match the sign-off run of
commit 47b2b78; the
crossings have not been run on the present slicer and trim DAC.

### 9.1 Front end

The front-end figures are listed in the following table (`benches/ctle.sp`,
`benches/termination.sp`, `benches/blocks/summer_dac.sp`).

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|---|---|---|
| CTLE peaking at 7 GHz over DC (dB) | ≥ 6 | 8.88 | 7.96 | 8.28 | 8.47 | 7.46 | 6.14 | 10.86 |
| CTLE DC gain (dB) | | −5.88 | −5.10 | −6.31 | −4.52 | −6.53 | −6.42 | −5.52 |
| CTLE output common mode (V) | ≥ 0.50 | 0.565 | 0.518 | 0.617 | 0.520 | 0.548 | 0.556 | 0.575 |
| Differential return loss to 7 GHz (dB) | ≥ 10 | 12.89 | 11.31 | 13.80 | 11.29 | 13.80 | 13.83 | 11.21 |
| Summer gain | | 1.80 | 1.57 | 1.81 | 1.92 | 1.44 | 1.21 | 2.37 |
| Summer common mode, every DAC on (V) | ≥ 0.45 | 0.518 | 0.458 | 0.578 | 0.462 | 0.507 | 0.509 | 0.525 |
| Second-tap LSB (mV) | | 1.509 | 1.726 | 1.267 | 1.726 | 1.292 | 1.306 | 1.682 |
| Second-tap range, 31 LSB (mV) | ≥ 46 | 46.8 | 53.5 | 39.3 | 53.5 | 40.1 | 40.5 | 52.1 |
| Offset range, 31 LSB (mV) | ≥ 93 | 93.5 | 106.5 | 78.6 | 106.9 | 80.0 | 80.9 | 104.2 |
| Second-tap settling to 95% (ps) | ≤ 25 | 33.3 | 36.7 | 30.9 | 37.3 | 28.2 | 40.8 | 22.6 |

Every block works at every crossing, and the peaking and return-loss rows
hold. The peaking is lowest at ss_rc_fast (6.14 dB), where Rs·Cs falls by 23%
and the zero moves up. The summer's gain and both DAC ranges follow rfac, so
the second-tap and offset ranges fall short of their budgets at ff and at the
crossings with rfac 0.85 by the same amount. The offset range's shortfall is
carried by the rule that a summer code at its end stop passes the remainder
to the data trims, which have room at those corners (section 9.2). The
second-tap settling misses its 25 ps budget everywhere but ff_rc_slow. On
the lane's own summer node, measured since on the present cells at tt, ss
and ff only, the h2 loop misses two UI at ss (section 4.5).

### 9.2 Slicers and trims

The trim figures on the present cells are listed in the following table
(`benches/blocks/slicer_trim.sp` on the lane's `rx_bias` with the inputs
at 0.50 V, through `python3
benches/crossed.py --corners tt,ss,ff --benches slicer_trim`, run by hand on
the cells of commit 47b2b78). The bench runs on the sparse solver, because
under KLU one of its operating points at ff failed in gmin and source
stepping and the point that ngspice fell back on gave a data trip at code
48 of 120 mV against 63.5 mV, and a failed source stepping now fails the
bench. The crossings were not run on these cells.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Data trim step at code ±1 (mV) | | 1.567 | 1.772 | 1.450 |
| Data threshold at code ±63, smaller side (mV) | ≥ 95 | 94.07 | 107.0 | 83.21 |
| Error threshold at code ±63, smaller side (mV) | ≥ 222 | 266.6 | 279.1 | 246.1 |
| Slicer power at 7 GHz (µW) | ≤ 40 | 25.4 | 22.7 | 29.6 |
| Trim DAC power, worse of data and error (µW) | ≤ 30 | 14.7 | 13.9 | 16.2 |

The data threshold at code 63 misses its 95 mV at tt and ff, and the error
range and every power are met. The former slicer and trim DAC gave a data
threshold of 105.1 mV at tt and 89.1 mV at ff at code 63 (datasheet of
commit fc1db94), and the former error DAC drew 54.5 µA, 38.2 µW, at tt on
`rx_bias` (`doc/notes/slicer-error-trim-linearity.md`).

### 9.3 Decision path and clocks

The decision-path figures are listed in the following table
(`benches/blocks/mux_hold.sp`, which now drives both phases' slicers, SR
latches and muxes into the divider and four `demux4` cells as in the lane
and reads every decision at its own CK2 edge, `benches/blocks/demux.sp` and
`benches/clk_buf.sp`).

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|---|---|---|
| Slicer clock to output at 60 mV (ps) | ≤ 30 | 28.7 | 38.8 | 22.0 | 36.9 | 27.3 | 37.8 | 22.5 |
| SR latch set / reset (ps) | ≤ 10 | 8.2 / 10.8 | 11.4 / 14.6 | 6.3 / 8.3 | 10.4 / 13.8 | 7.6 / 10.1 | 10.9 / 13.9 | 6.5 / 8.5 |
| Y valid after its sample (ps) |  | 86.0 | 92.8 | 83.1 | 89.7 | 84.9 | 91.3 | 83.3 |
| Y held after its sample (ps) | ≥ 142.9 | 228.8 | 235.6 | 225.9 | 232.6 | 227.7 | 234.2 | 226.1 |
| Capture setup / hold at the pins (ps) | ≥ 0 | 38.2 / 24.9 | 52.1 / 6.7 | 29.2 / 36.4 | 48.9 / 11.7 | 35.6 / 28.1 | 49.6 / 9.7 | 30.9 / 34.5 |
| Decision errors at the capture edges, even / odd | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| CK2 rise / fall after CK0 (ps) |  | 60.2 / 51.6 | 83.6 / 71.1 | 46.6 / 40.5 | 76.2 / 65.2 | 56.1 / 48.2 | 79.4 / 67.2 | 48.7 / 42.4 |
| Demux bit errors of 128 | 0 | 0 of 128 | 0 of 128 | 0 of 128 | 0 of 128 | 14 of 128 | 0 of 128 | 0 of 128 |
| clk_buf insertion delay (ps) |  | 26.4 | 34.0 | 21.4 | failed | 24.9 | 32.9 | 22.2 |
| CK0 duty cycle (%) |  | 49.96 | 49.80 | 50.12 | failed | 49.94 | 49.81 | 50.10 |
| clk_buf power (mW) | ≤ 1.5 | 0.131 | 0.109 | 0.164 | failed | 0.135 | 0.109 | 0.164 |

Every decision reaches the demux right at every corner and crossing in
`mux_hold`, which drives the demux from the real muxes and divider. At the
pins the data settle at least 29 ps before the earlier capture edge, and
stay at least 6.7 ps (ss) after the later one. The demux flip-flops sample
ahead of their clock edges, so the margins inside them are wider
(`doc/notes/decision-path-junctions.md`). The slicer's clock to output and
the SR latch miss their 30 ps and 10 ps budgets at the slow-process corners,
and Y is still valid 93 ps after its sample at ss, long before its capture.

The demux bench gives 14 errors at ff_hot because it places its input
streams by the supply alone, and ff_hot has the slow corner's supply with the
fast process, so its streams come 93 ps after CK0 where the mux gives them at
85 ps. `clk_buf`'s bench finds no operating point at ss_cold. The lane
powers up from zero supply and never meets that operating point, and the
model's slicer fit holds the buffer's resting state for its own operating
point.

### 9.4 What failed at the crossings

No block stopped working at a crossing, and no row of the specification was
missed there. `ctle_peaking` is lowest at ss_rc_fast (6.14 dB) and
`return_loss` at ff_rc_slow (11.21 dB). The budgets missed at a crossing are
missed by the same amount at the locked corner that shares its process or
its rfac: the second-tap and offset ranges and the error trim range on the
bench's bias at rfac 0.85, and the slicer's clock to output and the SR latch
at the slow process. The second-tap settling misses its 25 ps budget
everywhere but ff_rc_slow. The two bench failures above are the benches',
not the blocks'. No crossing was therefore kept as a row of a configuration
of its own. The locked corners are unchanged.

## 10. Bench conditions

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
| Model noise and jitter | 1 mV rms at the pads, white to 7 GHz; 0.5 ps rms on the sampling clock; seed 1 |

## 11. Open items

Every open item stands in `signoff/pending` with its reason. The residual
slicer offset is met at every corner and with doubled wire loads, with
every seed calibrated (section 5.1). The data trim step at the slicer input
is 1.487 mV at tt in the model's fit, against 1.5 mV within 10%, and 1.777
and 1.281 mV at ss and ff, and `.ci/run` checks it. The slicer's own offset
under the specification's mismatch is about 24 mV rms (section 4.4),
above the 20 mV aimed at and the 15 mV that the architecture planned,
because a trim pair with the gain and tail current that the error slicer's
range needs brings 14 mV rms of its own and lets the latch n pair count
about as much again. The data trip at code 63 falls short of 95 mV at tt
and ff (`data_trim_range`, section 4.4), and the best of three recorded
attempts on the data DAC reaches 98.9 mV at ff on the slicer bench
(schematic, by hand) without being adopted.

The second-tap loop, measured on the lane's own summer node and judged as
the later of the DAC output settled there and the DAC inputs plus h2
settling, plus the slicer window's lead, misses two UI at ss, 145.4 ps with
`wload = 1` and 150.6 ps with `wload = 2` (`h2_loop`, section 4.5), and
closes at tt and ff. The best of three recorded attempts closes at ss with
`wload = 1` and misses by 1.1 ps with `wload = 2` (schematic, `mux_hold.py`
by hand). The model takes its decision feedback in time
(section 6.7), with a DAC step of its own for turns through the select,
and at ss with doubled wire loads it found that an odd decision needs 11.3
mV of overdrive to reach the demux capture (section 8). The h1 fitted on
the lane's waveforms agrees with the placed h1 within two data steps in
both phases at 14 Gb/s, and misses by 2.2 steps in both phases at 16 Gb/s
(`h1_placement`, sections 5 and 5.2). The demux's hold margin at the pins
is 4.3 ps at ss with `wload = 1`. At three times the wire load the
transistor lane made 15 errors in 416 bits at ss on commit fc1db94 (section 8). The whole lane's energy meets its row
and misses the stretch row of 0.5 pJ/bit (section 5.3). The CTLE setting
that the model finds widest at ss is not adopted, after three recorded
settings in the transistor lane (section 6.5).

`signoff run --release` ran whole on the same clean clone of commit 86c070a
after its `.ci/run`, beside three to six runs by hand of the CTLE attempts,
and ended SIGNOFF PASS in 3805 s, with 22 of 22 rows met in 2907 s and 4 of
4 faults caught in 897 s, the stretch row of 16 Gb/s met and the stretch row
of energy missed at 0.582 pJ/bit. The release takes no pending row of the
specification, and `signoff/pending` holds none, only the block values
`ctle_setting`, `data_trim_range`, `h1_placement` and `h2_loop`, each
measured and missed with its recorded attempts.

`.ci/run` on a clean clone of commit 86c070a took 3186 s on 8 cores (39 s
of packages, build and tests, and 3147 s of sign-off, of which 2416 s were
the specification's rows and 730 s the faults), ending SIGNOFF PASS with 22
of 22 rows met, 4 of 4 faults caught, the stretch row of 16 Gb/s met and
the stretch row of energy missed. Its lane at tt took 2111 s of wall time
and 5897 CPU s, of which the five pieces of the 1:2 stage on the cell SPICE
took 398 s of wall time, the flow bench 1323 s on every core at a lower
priority, and the flow's derate fault 729 s. Every lane eye, error count,
cursor and board supply energy equals that of the run of commit eb43f69.
Section 4.8, section 5.3 and the lane table of section 5 come from this
run.

`.ci/run` on a clean clone of commit eb43f69 took 3517 s on 8 cores (34 s
of packages, build and tests, and 3483 s of sign-off, of which 2620 s were
the specification's rows and 862 s the faults), ending SIGNOFF OPEN with 21
of 22 rows met, 4 of 4 faults caught, the stretch row of 16 Gb/s met and
the stretch row of energy missed. Its lane at tt took 2620 s of wall time
and 4551 CPU s, the flow 1071 s on four cores, and the flow's derate fault
861 s. Every lane eye, error count, cursor and board supply energy equals
that of the run of commit c7a5f98. Section 4.8, section 5.3 and the energy
and launch rows of section 5 come from the run of commit eb43f69.

`.ci/run` on a clean clone of commit c7a5f98 took 2301 s on 8 cores (33 s
of packages, build and tests, and 2268 s of sign-off, of which 1698 s were
the specification's rows and 569 s the faults), ending SIGNOFF OPEN with 18
of 22 rows met, both stretch rows met and 3 of 3 faults caught. Its lanes
took 1152 to 1311 CPU s and its model fits 233 to 251 CPU s. `.ci/run` on a
clean clone of commit 8acb4a6, the last commit that changes code, which
only merged two input checks of `measure/eye.py` and removed two model
functions that only tests called, took 2428 s, ended the same way and
printed every figure of the run of commit c7a5f98 except the CPU times. Every
transistor eye, error count and energy equals that of the run of commit
0cfa713, which took 2551 s (32 s of packages, build and tests, and 2518 s
of sign-off, of which 1895 s were the specification's rows and 623 s the
faults) and ended the same way. The run of
commit 7d03c19, one commit earlier, gave every figure the same, took 3106 s
with more benches waiting for cores, and missed the fault
`tap_dac_sign_backwards`, because two of its model runs stopped on an
operating point that KLU could not find
(`doc/notes/decision-klu-operating-point.md`); commit 0cfa713 runs such a
deck once more on the sparse solver. The model fit takes 253 to 281 CPU s,
65 to 92 more than before for the decision path, and the 16 Gb/s lane runs
beside the four 14 Gb/s lanes. `.ci/run` on a clean clone of commit 2bc9b76, whose later commits
change documents, the pending reasons and two helper calls, took 1966 s and
reproduced every figure of the run of commit 47b2b78 exactly. The whole of
`.ci/run` on a clean clone of commit 47b2b78 took 1845 s on 8
cores (23 s of packages, build and tests, and 1822 s of sign-off, of which
1393 s were the specification's rows and 424 s the faults), against 1972 s
for commit fc1db94, 1740 s for commit 136e3b4, 1531 s for commit f1e7972
and 8425 s for commit ea2e376. The lanes of commit 47b2b78 took 1162 to
1368 CPU s against 1531 to 1733 s on commit fc1db94, and the model fit took
174 to 193 CPU s against 66 to 75 s, for the slicer's window and the error
trip table. The following table gives each bench's CPU at tt before and
after the run-time work (before: runs by hand and the sign-off run of commit
ea2e376 or 8b0250c; after: the sign-off run of commit f1e7972, whose benches
each held one core).

| Bench at tt | CPU before (s) | CPU after (s) | What changed |
|---|---|---|---|
| Model fit alone | 569 to 653 | 59 | trim DACs in their Thevenin form, ramps through windows (`doc/notes/model-fit-time.md`) |
| Model bench | 671 | 97 | the fit |
| Logic bench | 727 | 102 | the fit |
| Offset bench, 30 seeds | about 5400 | 666 | operating points near the answer, one slicer run a seed, residuals measured only where levels moved, one seed at a time (`doc/notes/offset-bench-run-time.md`) |
| Lane bench | about 4400 | 1342 | the fit; no XSPICE device, the 1:2 stage replayed in Icarus, bench sources without breakpoints; the transistor deck alone, run side by side with the former one, 2255 s against 3154 s (`doc/notes/lane-run-cpu.md`) |

The lanes are the longest benches and their rows come first, so the four
lanes start first; the faults run after the rows, and the longest,
`tap_dac_sign_backwards`, reruns the model bench at three corners in 423 s
in the run of commit 47b2b78.

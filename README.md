# Bantra 14 Gb/s NRZ receiver lane

Bantra is a 14 Gb/s NRZ receiver slice for accelerator chips that talk over
board traces and a short twinax cable. It is designed at transistor level on
the predictive ASAP7 low-threshold FinFET models (`nmos_lvt`, `pmos_lvt`) at
0.70 V, simulated in ngspice. A source-degenerated CTLE drives a half-rate
decision-feedback equaliser whose first tap is loop-unrolled and whose second
tap is fed back directly through a current DAC in the summer. StrongARM
slicers with trim DACs, SR latches and a transistor 1:4 demux bring each
phase to 1.75 GHz. The synthesised control logic `rx_ctrl` forms 16-bit
words at 875 MHz, checks a PRBS-7, calibrates every slicer and the summer
offsets, and adapts the data level, h1 and h2 by sign-sign LMS. A Python
model fitted at each corner to block benches of the transistor cells trains
that logic through cocotb, and the transistor lane then runs on the codes
that the logic found.

## 1. Block diagram

The diagram shows one phase. The odd phase is the same on CK180, and each
phase's mux is selected by the other phase's held decision. The second-tap
DAC takes H and HB, a second mux in `sel_mux` that passes the SR latches
without a hold stage, so that the second tap settles within two UI.

```
 RXP/RXN -> rx_term -> ctle -+-> summer(E) --+-> slicer +h1 -> sr_latch -+
  (pads,     (50 R/leg,      |   ^ tap_dac h2 |-> slicer -h1 -> sr_latch -+-> sel_mux -> Y = d[n] -> demux4 -> DOUT(E)
   200 fF)    VCM)           |   |            |                             |-> H, HB (unheld) -> tap_dac h2
                             |   ^ 2x tap_dac |-> slicer err -> sr_latch -> sel_mux (forced) -> demux4 -> EOUT(E)
                             |     offset     ^ trim_dac on each slicer
                             +-> summer(O) ...
 CKP/CKN -> clk_buf -> CK0, CK180 -> clk_div (/2, /4) -> CK1G75 -> rx_ctrl (rx_deser2, prbs7_check, offset_cal,
                                                                  sslms, bringup, rx_regs) -> codes back to the lane
 IREF -> rx_bias -> tails of ctle, summers and DACs
```

## 2. Results

The figures below come from the schematic netlists of every leaf cell, from
the model fitted to them, or from the routed control logic; no analog
layout exists. Every figure in this table comes from one run: the `signoff
run` of `.ci/run` on a clean clone of commit 3b0c3f3 (empty HOME, nothing
beside the clone, 8 cores), which ended SIGNOFF PASS in 5077 s with 22 of
22 rows met, 4 of 4 faults caught, the stretch row of 16 Gb/s met and the
stretch row of energy missed. Each figure of this table is the same as in
the sign-off run of commit 86c070a, the last commit before it that changes
code, which took 3186 s on another machine of 8 cores. The commits after
it change this README and the line breaks of two documents. The analog cells are those of commit 47b2b78.
The last column names the bench. A short run proves no low error rate, so
each error count is given with its number of compared bits.
Values that the specification states for a block and that are missed
stand in `signoff/pending`.

| Row | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| PRBS-7 bit errors / bits compared | 0, 250 bits | 0 / 400 | 0 / 416 | 0 / 400 | schematic | lane |
| Inner eye height, trained codes (mV) | ≥ 40 | 247.8 | 242.9 | 203.8 | schematic | lane |
| Eye loss with the neighbour on (%) | ≤ 25 | 0.38 | 0.31 | −0.19 | schematic | lane |
| Die rail ripple with the neighbour on (mVpp) | ≥ 20 | 25.8 | 25.1 | 26.5 | schematic | lane |
| Lane energy, every block from pad to word (pJ/bit) | ≤ 0.85 at tt, stretch ≤ 0.5 | 0.582 |  |  | schematic, cell SPICE, routed logic | lane |
| Board supply of the transistor lane (pJ/bit) |  | 0.321 | 0.294 | 0.350 | schematic | lane |
| Model against transistors, inner eye (%) | ≤ 20 | 1.92 | 0.76 | 2.95 | model and schematic | lane |
| Adaptation time from reset (µs) | ≤ 50 | 3.36 | 4.83 | 3.44 | model | model |
| Timing margin at 1e-12, estimate (UI) | ≥ 0.25 | 0.816 | 0.822 | 0.819 | model | model |
| Timing margin with an instant h2 feedback (UI) |  | 0.816 | 0.825 | 0.819 | model | model |
| Model inner eye, trained codes (mV) |  | 252.6 | 241.1 | 209.8 | model | model |
| Model inner eye with an instant h2 feedback (mV) |  | 252.5 | 243.1 | 209.8 | model | model |
| Model inner eye, taps at zero (mV) |  | 240.7 | 209.1 | 191.3 | model | model |
| Data trim step at the slicer input (mV) | 1.5 ± 10% at tt | 1.487 | 1.777 | 1.281 | model | model |
| h1 fitted on the lane's waveforms, even / odd phase (mV) |  | 6.66 / 6.35 | 13.79 / 13.80 | 7.00 / 6.96 | schematic | lane |
| h2 fitted on the lane's waveforms, even / odd phase (mV) |  | 0.90 / −0.56 | 0.49 / 0.62 | −0.35 / −0.25 | schematic | lane |
| h1 placed, half-spacing of the trained thresholds (mV) |  | 7.44 | 15.99 | 8.97 | model codes | lane |
| h1 miss, even / odd phase (data steps, ≤ 2) |  | 0.52 / 0.73 | 1.24 / 1.23 | 1.53 / 1.56 | model and schematic | lane |
| CTLE peaking at 7 GHz (dB) | ≥ 6 | 8.88 | 7.96 | 8.28 | schematic | ctle |
| Differential return loss to 7 GHz (dB) | ≥ 10 | 12.89 | 11.31 | 13.80 | schematic | termination |
| Inner eye, wire loads doubled (mV) | ≥ 40 |  | 242.5 |  | schematic | lane at ss, wload = 2 |
| Residual slicer offset after calibration, worst of 30 seeds (mV) | ≤ 10 | 2.77 | 2.76 | 2.94 | schematic | offset |
| Residual slicer offset, wire loads doubled (mV) | ≤ 10 |  | 3.51 |  | schematic | offset at ss, wload = 2 |
| Published arrangement, textbook reading: model inner eye (mV) |  | 140.9 | 140.4 | 128.3 | model | model |
| Logic bench failures / cases / unknown outputs | 0 / ≥ 4 / 0 | 0 / 13 / 0 |  |  | logic in Icarus, model at tt | logic |
| 16 Gb/s stretch: bit errors / bits compared, inner eye (mV) | 0 errors, 250 bits | 0 / 416, 232.7 |  |  | schematic | lane16 |
| Routed logic: violations after routing | 0 | 0 |  |  | routed logic | flow |
| Routed logic: worst setup / hold slack, slow and fast corners (ps) | ≥ 0 / ≥ 0 | 42.03 / 30.91 |  |  | routed logic | flow |
| Routed logic: timing derate (%) | ≥ 5 | 5.00 |  |  | routed logic | flow |

Every one of the 30 mismatch seeds of the offset bench calibrates at each
corner, and the worst residual slicer offset is 2.94 mV (3.51 mV with the
wire loads doubled) against 10 mV. The data trim reaches 94.1, 107.0 and
83.2 mV at code 63 at tt, ss and ff against 63 steps of 1.5 mV
(`data_trim_range` in `signoff/pending`). Of three recorded attempts on the
data DAC, the best reaches 98.9 mV at ff on the slicer bench (schematic,
by hand) and is not yet adopted (`doc/notes/data-trim-range-attempts.md`). The CTLE's degeneration
that the model finds widest at ss, 235 Ω with 660 fF, passes every lane row
at ss and ff in a run by hand on the schematic and calibrates every seed of the offset
bench, but misses the h1 placement at ff by 2.07 steps, so 470 Ω with
220 fF is kept (`ctle_setting`,
`doc/notes/ctle-setting-attempts.md`). The slicer's trim pair is a replica of
its input pair, so the trip follows the trim, and the error slicer's trim
DAC is the data DAC with 2.5 times its load on the same bias density, so
the error step keeps one ratio to the data step (datasheet section 4.4).
The logic forms h1 from the error slicer's level codes with that ratio, and
the lane bench fits each phase's cursors by least squares on the sent bits
over every settled sample and compares the fitted h1 with the half-spacing
of the thresholds that training placed. The two phases agree within 0.21
data steps at every corner and rate, and the placement lies within 1.56
steps at 14 Gb/s. At 16 Gb/s both phases miss by 2.2 steps, which stands in
`signoff/pending` as `h1_placement`, traced to the medians at which the
logic's data levels settle and to the model's h1 (`doc/notes/h1-placement.md`).
The fit also gives a slow tail of 16 to 17 mV over cursors 3 to 12 and a
precursor of 3.3 to 5.0 mV at every corner, which neither tap removes. The
second-tap loop, measured with each DAC on the lane's own summer node,
closes inside two UI at tt and ff with `wload` 1 and 2 and misses at ss,
145.4 ps with `wload = 1` and 150.6 ps with `wload = 2` against 142.9 ps,
because the h2 step settles in 42.9 and 45.2 ps there (schematic,
`benches/blocks/mux_hold.py` run by hand on the cells of commit b5bd219,
datasheet section 4.5, `h2_loop` in `signoff/pending`). Of three recorded
attempts on the DAC's switch drive and `sel_mux`, the best closes at ss with
`wload = 1` at 137.3 ps and misses with `wload = 2` at 144.0 ps (schematic,
`mux_hold.py` by hand, `doc/notes/h2-loop-summer-node-attempts.md`). The model's eye, bathtub and timing margin
take the second tap from the model's own decisions at the time each reaches
the DAC, from delays, select timing, demux capture and DAC step that the
model fits on transistor runs at every corner (datasheet section 6.7). At
ss it costs 2.0 mV of eye, because an odd decision needs 1.0 mV of overdrive
to reach its demux capture in time. Run by hand at ss on the present cells
and model, the model agreed with short transistor lanes within 5.3% with
the second tap forced to +31 and −31 and within 4.1% with the first-tap
thresholds twice as far apart, and within 9.5% over sampling phases from
−0.3 to +0.3 UI, where both eyes peak within 0.03 UI of the chosen instant (datasheet section 6.8, `doc/phase_sweep.png`). At 16 Gb/s
the lane at tt makes no error in 416 bits with a 232.7 mV eye (datasheet
section 5.2).

The energy rows are judged on the whole lane at tt: the transistor lane's
board supply, `rx_deser2` on the kit's cell SPICE driven by the lane's own
DOUT and EOUT, `rx_ctrl` from OpenROAD's power analysis on its routed design
with a VCD of the routed netlist in TRACK on the lane's bytes, and the bench
clock sources' v·i. The lane bench prints each part on its own line. Of
0.582 pJ/bit, the board supply takes 55.1%, `rx_ctrl` 42.1%,
`rx_deser2` 2.8% and the clock sources 0.03% (datasheet section 5.3),
so the energy row is met and the stretch row of 0.5 pJ/bit is not. The
control logic goes through the stock OpenROAD flow of the asap7 platform
with the WC and BC libraries, a 5% derate on cells and nets and DOUT and
EOUT delays taken from the lane's own demux timing at ss and ff. It routes
with no violation and holds setup by 42.03 ps and hold by 30.91 ps at the
slow and fast corners. Its register read-back is registered, and the 1:2
stage releases its reset through two flops of its own on CK1G75
(`doc/notes/flow-setup-slack.md`, `doc/flow_layout.png`).

`signoff run --release` ran whole on a clean clone of commit 86c070a
after its `.ci/run`, beside three to six runs by hand of the CTLE attempts,
and ended SIGNOFF PASS in 3805 s, with 22 of 22 rows met in 2907 s and 4 of
4 faults caught in 897 s, the stretch row of 16 Gb/s met and the stretch row
of energy missed at 0.582 pJ/bit. The release takes no pending row of the
specification, and `signoff/pending` holds none, only the block values
`ctle_setting`, `data_trim_range`, `h1_placement` and `h2_loop`, each
measured and missed with its recorded attempts.

The datasheet (`doc/datasheet.md`) gives every
figure with its run, the model's fitted blocks, the register map, the
comparison with the published arrangement, the wire-load study and the
crossed corners.

In the run of commit 3b0c3f3 each bench held one core, beside the lane's
own flow on two cores and the flow bench on every core at a lower priority,
and `.ci/run` printed their wall times at its end: the lane at tt 3525 s
(with its flow, the 1:2 stage on the cell SPICE in five pieces side by side
and the logic's power), the other lanes 2481 to 3044 s, the 16 Gb/s lane
2700 s, the flow 2069 s, an offset setting 1047 to 1227 s, a model bench
600 to 701 s, the logic bench 639 s, the faults 1 to 1151 s, and the CTLE
and termination decks under a second each. Its 5077 s are more than the
75 minutes that `.ci/run` is sized for on 8 cores, though within CI's
120 minutes, and the lanes at tt and ff and the flow took more than half
of their benches' time-outs in `signoff/bantra.toml`, the flow 2069 of
its 2400 s. The machine of that run did the same work at about half the
speed: the model's fit took 459, 522 and 505 CPU s at tt, ss and ff, where
the same fit code took 234, 233 and 251 CPU s in the sign-off run of
commit c7a5f98 (datasheet section 6.1).

## 3. Tools

The project needs the following tools on the PATH: ngspice 45 (its
`d_cosim` only for the block bench `benches/blocks/deser_cosim.sp`, run by
hand), xschem, Yosys with `read_slang`, Icarus Verilog,
GNU make, Python 3.11 with the packages in `requirements.txt` (NumPy,
Matplotlib, pytest and cocotb 2.1), the ASAP7 kit under `PDK_ROOT`, the
OpenROAD flow scripts under `FLOW_HOME` with OpenROAD (for the ASAP7 Liberty,
cell models and the flow of the control logic), KLayout's Python module in
`PYTHON_EXE` (for `make flow-plot`), and
`signoff`, the machine's sign-off command. The last line of `signoff run` is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which lists every open
item with its reason.

## 4. Use

The following commands build and run the project. Each bench runs at the
typical corner by hand, or at the corner that `signoff` hands it.

```
make netlists synth      # leaf netlists, and rx_deser2 and rx_ctrl on ASAP7 cells
make test                # tests of the measurement code, the model and the tools
make lane                # model fit, training and the transistor lane at tt
make lane16              # the same at 16 Gb/s with 8 GHz bench clocks, at tt
make signoff             # every bench at every corner, with the faults
make flow                # rx_ctrl through the stock OpenROAD flow on asap7, into build/flow
make flow-plot           # doc/flow_layout.png from the last make flow
make crossed             # block benches at the crossed corners, outside CI
make ctle-choice         # CTLE degeneration scanned on the model at ss, outside CI
make wire-load           # model, lane and offset bench at ss over four wire loads, outside CI
make mux-hold            # decision path, slicer window and h2 loop at ss with wload 1, 2 and 3, tt and ff with 1 and 2, outside CI
make forced-tap          # model against short transistor lanes at ss, h2 at +31 and -31 and h1 doubled, outside CI
make phase-sweep         # the same over sampling phases from -0.3 to +0.3 UI, with doc/phase_sweep.png, outside CI
```

`python3 benches/model.py`, `python3 benches/logic.py` and
`python3 benches/offset.py` run the model, logic and offset benches alone (`LANE_CORNER=ss` or `ff` picks another corner, and
`BENCH_DIR` a run folder). `LANE_BIT_RATE` sets the bit rate of the lane
and model benches (14e9 by default), which `benches/lane16.py` sets to 16e9.
`python3 tools/slicer_sensitivity.py` gives the
slicer's trip move for 10 mV on each device and its trim range at a corner.
`.ci/run` builds everything from source, runs `make test`, runs `signoff
run` on each configuration in `signoff/`, and prints the time of each bench
and fault run (longest first), the model's data trim step against its
1.5 mV at tt and each lane run's fitted h1 against the h1 that its trained
thresholds place, within two data steps in each phase
(`tools/block_values.py`, which fails the run on a miss that
`signoff/pending` does not list),
`signoff/pending`, and its own run time.

## 5. Layout of the project

The project's folders are listed in the following table.

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and the project's ASAP7 device symbols |
| `spice/` | hand-written levels above the leaves (`rx_phase`, `rx_lane`), channel, driver and package |
| `rtl/` | SystemVerilog control logic, top `rx_ctrl` |
| `flow/` | configuration, SDC and scripts of the stock OpenROAD flow of `rx_ctrl`, and its power analysis |
| `model/` | Python model of the lane, one file a block, with its fit, statistical eye and training |
| `benches/` | ngspice decks and the command benches (`model`, `logic`, `offset`, `lane`, `lane16`, `flow`, `lane_scan`, `crossed`), the 1:2 stage on the cell SPICE and the logic's power, with the cocotb tests in `benches/cocotb/` |
| `measure/` | measurement code of the benches (PRBS comparison, eye, delay, energy, ripple) |
| `tests/` | tests of the measurement code, the model and the tools, with their inputs in `tests/cases/` and the fault patches in `tests/faults/` |
| `tools/` | plots, the CTLE scan, the wire-load study, the slicer's one-device table and the check of the data trim step |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |

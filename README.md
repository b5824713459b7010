# Bantra 14 Gb/s NRZ receiver lane

Bantra is a 14 Gb/s NRZ receiver slice for accelerator chips that talk over
board traces and a short twinax cable. It is designed at transistor level on
the predictive ASAP7 low-threshold FinFET models (`nmos_lvt`, `pmos_lvt`) at
0.70 V, simulated in ngspice. A source-degenerated CTLE drives a half-rate
decision-feedback equaliser whose first tap is loop-unrolled and whose second
tap is fed back directly through a current DAC in the summer. StrongARM
slicers with trim DACs, SR latches and a transistor 1:4 demux bring each
phase to 1.75 GHz, and a synthesised 1:2 stage forms 16-bit words at
875 MHz.

## 1. Block diagram

The diagram shows one phase. The odd phase is the same on CK180, and each
phase's mux is selected by the other phase's held decision.

```
 RXP/RXN -> rx_term -> ctle -+-> summer(E) --+-> slicer +h1 -> sr_latch -+
  (pads,     (50 R/leg,      |   ^ tap_dac h2 |-> slicer -h1 -> sr_latch -+-> sel_mux -> d[n] -> demux4 -> DOUT(E)
   200 fF)    VCM)           |   ^ 2x tap_dac |-> slicer err -> sr_latch -> sel_mux (forced) -> demux4 -> EOUT(E)
                             |     offset     ^ trim_dac on each slicer
                             +-> summer(O) ...
 CKP/CKN -> clk_buf -> CK0, CK180 -> clk_div (/2, /4) -> CK1G75 -> rx_deser2 -> DATA[15:0], ERR[15:0] @ 875 MHz
 IREF -> rx_bias -> tails of ctle, summers and DACs
```

## 2. Results

The figures below come from one run of `.ci/run` on a clean clone of commit
61c7a0c (its `signoff run signoff/bantra.toml`), on the schematic netlists of
every leaf cell; no layout exists. The lane figures are from the bench
`lane` (`benches/lane.py`), which runs the whole transistor lane from the
bench driver through the channel, pads and termination to the 16-bit words
of the synthesised 1:2 stage, once at each corner: a quiet window of 128
bits, then the neighbour's current and a second window of the same bits at
the same clock phases. A short run proves no low error rate, so each error
count is given with its number of compared bits. Rows not met stand in
`signoff/pending`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| PRBS-7 bit errors / bits compared | 0 errors, 250 bits | 0 / 400 | 0 / 400 | 0 / 400 | `lane` |
| Inner eye height, stand-in codes (mV) | 40 | 251.4 | 248.7 | 201.9 | `lane` |
| Eye loss with the neighbour on (%) | 25 | 0.09 | 0.42 | 0.11 | `lane` |
| Die rail ripple with the neighbour on (mVpp) | 20 | 25.5 | 25.2 | 26.3 | `lane` |
| Lane energy (pJ/bit) | 0.85 at tt | 0.305 | 0.279 | 0.332 | `lane` |
| CK0 to sampling instant (UI) | 0.05 | 0.019 | 0.023 | 0.019 | `lane` |
| Pad common mode at first compared bit (mV) | 5 | 0.10 | 0.01 | 0.05 | `lane` |
| clk_buf insertion delay (ps) |  | 21.5 | 27.3 | 17.7 | `lane` |
| CTLE peaking at 7 GHz (dB) | 6 | 8.83 | 7.95 | 8.18 | `ctle` |
| Differential return loss to 7 GHz (dB) | 10 | 12.90 | 11.31 | 13.81 | `termination` |
| Inner eye, wire loads doubled (mV) | 40 | | 248.4 | | `lane` at ss, `wload = 2` |

The lane's codes and sampling phase come from the channel's pulse
response through the transistor front end at the same corner, not yet from
the logic on the model. The 1:2 stage runs in ngspice's `d_cosim` as its
synthesised gate netlist on the flow's ASAP7 cell models in Icarus, so its
power is not in the lane energy.

`doc/eye_tt.png` shows both phases' data slicer inputs in the quiet window of
the tt lane of the same run (`tools/plot_eye.py`), and `doc/channel_loss.png`
the channel's insertion loss (`tools/plot_channel.py`, from the channel's
subcircuits).

## 3. Tools

The project needs the following tools on the PATH: ngspice 45 with its
code models and `d_cosim`, xschem, Yosys with `read_slang`, Icarus Verilog,
GNU make, Python 3.11 with the packages in `requirements.txt`, the ASAP7 kit
under `PDK_ROOT`, the OpenROAD flow under `FLOW_HOME`, and `signoff`, the
machine's sign-off command. The last line of `signoff run` is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, which lists every open item with its
reason.

## 4. Use

Two commands do all the set-up. The first runs the whole transistor lane at
the typical corner and prints its figures, and the second runs the tests.

```
make lane
make test
```

`.ci/run` builds everything from source, runs `make test`, runs
`signoff run` on each configuration in `signoff/` and prints
`signoff/pending`.

## 5. Layout of the project

The project's folders are listed in the following table.

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and the project's ASAP7 device symbols |
| `spice/` | hand-written levels above the leaves (`rx_phase`, `rx_lane`), channel, driver and package |
| `rtl/` | SystemVerilog logic |
| `benches/` | ngspice decks and the lane bench |
| `measure/` | measurement code of the benches (PRBS comparison, eye, delay, energy, ripple) |
| `tests/` | tests of the measurement code and the channel, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |

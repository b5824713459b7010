# ============================================================================
# Makefile   Bantra receiver lane build and benches
# ============================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
XSCHEM  ?= xschem

LEAVES  := rx_term rx_bias ctle summer tap_dac slicer trim_dac trim_dac_err sr_latch \
           sel_mux demux4 clk_div clk_buf
NETDIR  := build/netlists

# ----------------------------------------------------------------------------
# Netlists of the leaf cells
# ----------------------------------------------------------------------------

.PHONY: netlists
netlists: $(LEAVES:%=$(NETDIR)/%.spice)

# xschem writes the top level as a comment, so the subcircuit lines are restored
$(NETDIR)/%.spice: cells/%.sch xschemrc $(wildcard cells/symbols/*.sym)
	@mkdir -p $(NETDIR) $$HOME/.xschem
	$(XSCHEM) --rcfile xschemrc -n -s -q -x -o $(NETDIR) $<
	@test -s $@ || { echo "no netlist for $*"; exit 1; }
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@

# ----------------------------------------------------------------------------
# Logic, tests and the lane
# ----------------------------------------------------------------------------

include mk/logic.mk

# The Python packages that the benches, tests and plots import
DEPS := build/.python-packages
$(DEPS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Some tests read the leaf netlists
.PHONY: test
test: netlists $(DEPS)
	$(PYTHON) -m pytest -q tests

# The whole transistor lane at the typical corner, with its figures
.PHONY: lane
lane: netlists synth $(DEPS)
	@mkdir -p build/lane/tt
	set -o pipefail; LANE_CORNER=tt $(PYTHON) benches/lane.py | tee build/lane/tt/figures.txt

# The same lane at 16 Gb/s with 8 GHz bench clocks, on the model refitted at that rate
.PHONY: lane16
lane16: netlists synth $(DEPS)
	@mkdir -p build/lane16/tt
	set -o pipefail; LANE_CORNER=tt BENCH_DIR=build/lane16/tt $(PYTHON) benches/lane16.py | tee build/lane16/tt/figures.txt

.PHONY: plots
plots: $(DEPS)
	$(PYTHON) tools/plot_channel.py
	$(PYTHON) tools/plot_eye.py

.PHONY: signoff
signoff: netlists synth
	signoff run signoff/bantra.toml

# ----------------------------------------------------------------------------
# Crossed corners, outside CI
# ----------------------------------------------------------------------------

# Every block bench once at the four crossed corners and at the locked ones
# beside them, two ngspice runs at a time, about 2.3 CPU hours in all
CROSSED_CORNERS ?= ss_cold,ff_hot,ss_rc_fast,ff_rc_slow,tt,ss,ff

.PHONY: crossed
crossed: netlists
	$(PYTHON) benches/crossed.py --corners $(CROSSED_CORNERS)

.PHONY: clean
clean:
	rm -rf build

# ----------------------------------------------------------------------------
# CTLE degeneration, outside CI
# ----------------------------------------------------------------------------

# Rs and Cs of the CTLE over a 6 x 6 grid at ss on the refitted model, two
# processes at a time, then the peaking row's bench at ff on the widest eye
.PHONY: ctle-choice
ctle-choice: netlists $(DEPS)
	$(PYTHON) tools/ctle_choice.py

# ----------------------------------------------------------------------------
# Wire-load study, outside CI
# ----------------------------------------------------------------------------

# The model and the transistor lane, and the offset bench, at ss with the
# wire loads on summer, tap DACs, slicers and trim DACs at 1, 1.5, 2 and 3
# times; eight single-threaded runs at a time, about 6 CPU hours in all.
# Writes doc/wire_load.csv and doc/wire_load.png from build/wire_load.
WIRE_JOBS ?= 8

.PHONY: wire-load
wire-load: netlists synth $(DEPS)
	$(PYTHON) tools/wire_load.py --jobs $(WIRE_JOBS)

# ----------------------------------------------------------------------------
# Decision path, outside CI
# ----------------------------------------------------------------------------

# mux_hold with its trim codes searched at each condition, the slicer's
# window fitted as the model fits it, and the h2 loop against two UI, seven
# ngspice runs at a time, about 20 minutes in all
.PHONY: mux-hold
mux-hold: netlists
	$(PYTHON) benches/blocks/mux_hold.py ss:1 ss:2 ss:3 tt:1 tt:2 ff:1 ff:2 --jobs 7 --folder build/mux_hold

# ----------------------------------------------------------------------------
# Model against the transistor lane, outside CI
# ----------------------------------------------------------------------------

# One model run at ss (about 250 CPU seconds), then short transistor lanes
# holding the quiet eye window only (about 770 CPU seconds each),
# SCAN_WORKERS single-threaded runs at a time. forced-tap runs h2 at +31 and
# -31 and the first-tap thresholds twice as far apart, three lanes and about
# 43 CPU minutes; phase-sweep moves the sampling clock by -0.3 to +0.3 UI,
# seven lanes and about 1.6 CPU hours, and plots doc/phase_sweep.png. A
# failed run or, in forced-tap, a model eye more than 20% off the
# transistors' makes the target fail.
SCAN_WORKERS ?= 4

.PHONY: forced-tap phase-sweep
forced-tap: netlists $(DEPS)
	$(PYTHON) benches/lane_scan.py forced-tap --workers $(SCAN_WORKERS) --out build/scan/forced-tap

phase-sweep: netlists $(DEPS)
	$(PYTHON) benches/lane_scan.py phase-sweep --workers $(SCAN_WORKERS) --out build/scan/phase-sweep
	$(PYTHON) tools/plot_phase_sweep.py build/scan/phase-sweep/phase_sweep.json doc/phase_sweep.png

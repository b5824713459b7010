# ============================================================================
# Makefile   Bantra receiver lane build and benches
# ============================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
XSCHEM  ?= xschem

LEAVES  := rx_term rx_bias ctle summer tap_dac slicer trim_dac sr_latch \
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

.PHONY: test
test:
	$(PYTHON) -m pytest -q tests

# The whole transistor lane at the typical corner, with its figures
.PHONY: lane
lane: netlists synth
	LANE_CORNER=tt $(PYTHON) benches/lane.py

.PHONY: plots
plots:
	$(PYTHON) tools/plot_channel.py

.PHONY: signoff
signoff: netlists synth
	signoff run signoff/bantra.toml

.PHONY: clean
clean:
	rm -rf build

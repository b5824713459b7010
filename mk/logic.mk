# ============================================================================
# logic.mk   synthesis and simulation models of the logic
# ============================================================================

LOGIC_DIR      := build/logic
ASAP7_DIR      := $(FLOW_HOME)/platforms/asap7
ASAP7_LIB_DIR  := $(ASAP7_DIR)/lib/NLDM
ASAP7_CELLS_V  := $(wildcard $(ASAP7_DIR)/verilog/stdcell/asap7sc7p5t_*_RVT_TT_*.v)
IVERILOG       ?= iverilog
VERILATOR      ?= verilator

# Slow corner Liberty of the RVT library, as the flow's WC corner
LOGIC_LIBS     := $(ASAP7_LIB_DIR)/asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz \
                  $(ASAP7_LIB_DIR)/asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz \
                  $(ASAP7_LIB_DIR)/asap7sc7p5t_OA_RVT_SS_nldm_211120.lib.gz \
                  $(ASAP7_LIB_DIR)/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib \
                  $(ASAP7_LIB_DIR)/asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz
LOGIC_LIBERTY  := $(patsubst %.gz,%,$(addprefix $(LOGIC_DIR)/lib/,$(notdir $(LOGIC_LIBS))))
LOGIC_DONT_USE := *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*
DESER_PERIOD   := 571
CTRL_PERIOD    := 1143
CTRL_SOURCES   := $(wildcard rtl/*.sv)

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

.PHONY: synth
synth: $(LOGIC_DIR)/rx_deser2.synth.v $(LOGIC_DIR)/rx_deser2.cells.rpt \
       $(LOGIC_DIR)/rx_ctrl.synth.v $(LOGIC_DIR)/rx_ctrl.cells.rpt

# ABC reads no compressed Liberty, so each file is unpacked in build
$(LOGIC_DIR)/lib/%.lib: $(ASAP7_LIB_DIR)/%.lib.gz
	@mkdir -p $(@D)
	gzip -dc $< > $@

$(LOGIC_DIR)/lib/%.lib: $(ASAP7_LIB_DIR)/%.lib
	@mkdir -p $(@D)
	cp $< $@

# The only flop with an asynchronous reset in the library also has a set and
# a rising clock, so every flop is legalised to it before mapping.
SYNTH_SCRIPT   := read_liberty -lib $(LOGIC_LIBERTY); \
                  read_slang rtl/rx_deser2.sv --top rx_deser2; \
                  hierarchy -check -top rx_deser2; \
                  synth -top rx_deser2 -flatten; \
                  dfflegalize -cell $$_DFFSR_PNN_ 01 -cell $$_DFF_P_ 01 -cell $$_DFF_N_ 01; \
                  dfflibmap $(LOGIC_LIBERTY:%=-liberty %) $(LOGIC_DONT_USE:%=-dont_use %); \
                  opt; \
                  abc -D $(DESER_PERIOD) $(LOGIC_LIBERTY:%=-liberty %) $(LOGIC_DONT_USE:%=-dont_use %); \
                  splitnets; \
                  opt_clean -purge; \
                  hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L; \
                  check -assert -mapped; \
                  tee -q -o $(LOGIC_DIR)/rx_deser2.cells.rpt stat $(LOGIC_LIBERTY:%=-liberty %); \
                  write_verilog -noattr -noexpr -nohex -nodec $(LOGIC_DIR)/rx_deser2.synth.v

$(LOGIC_DIR)/rx_deser2.synth.v $(LOGIC_DIR)/rx_deser2.cells.rpt &: rtl/rx_deser2.sv $(LOGIC_LIBERTY)
	@mkdir -p $(LOGIC_DIR)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	TMPDIR=/tmp yosys -q -l $(LOGIC_DIR)/rx_deser2.synth.log -p '$(SYNTH_SCRIPT)'
	@grep -q "ASAP7_75t_R" $(LOGIC_DIR)/rx_deser2.synth.v || { echo "synthesis mapped no ASAP7 cell"; exit 1; }

# The control logic holds rx_deser2, so its netlist carries its own copy of
# the 1:2 stage. The word clock period bounds the paths of the rest.
CTRL_SCRIPT    := read_liberty -lib $(LOGIC_LIBERTY); \
                  read_slang $(CTRL_SOURCES) --top rx_ctrl; \
                  hierarchy -check -top rx_ctrl; \
                  synth -top rx_ctrl -flatten; \
                  dfflegalize -cell $$_DFFSR_PNN_ 01 -cell $$_DFF_P_ 01 -cell $$_DFF_N_ 01; \
                  dfflibmap $(LOGIC_LIBERTY:%=-liberty %) $(LOGIC_DONT_USE:%=-dont_use %); \
                  opt; \
                  abc -D $(CTRL_PERIOD) $(LOGIC_LIBERTY:%=-liberty %) $(LOGIC_DONT_USE:%=-dont_use %); \
                  splitnets; \
                  opt_clean -purge; \
                  hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L; \
                  check -assert -mapped; \
                  tee -q -o $(LOGIC_DIR)/rx_ctrl.cells.rpt stat $(LOGIC_LIBERTY:%=-liberty %); \
                  write_verilog -noattr -noexpr -nohex -nodec $(LOGIC_DIR)/rx_ctrl.synth.v

$(LOGIC_DIR)/rx_ctrl.synth.v $(LOGIC_DIR)/rx_ctrl.cells.rpt &: $(CTRL_SOURCES) $(LOGIC_LIBERTY)
	@mkdir -p $(LOGIC_DIR)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	TMPDIR=/tmp yosys -q -l $(LOGIC_DIR)/rx_ctrl.synth.log -p '$(CTRL_SCRIPT)'
	@grep -q "ASAP7_75t_R" $(LOGIC_DIR)/rx_ctrl.synth.v || { echo "synthesis mapped no ASAP7 cell"; exit 1; }

# ----------------------------------------------------------------------------
# Lint
# ----------------------------------------------------------------------------

.PHONY: lint
lint:
	$(VERILATOR) --lint-only -Wall --top-module rx_ctrl $(CTRL_SOURCES)
	$(IVERILOG) -g2012 -s rx_ctrl -o /dev/null $(CTRL_SOURCES)

# ----------------------------------------------------------------------------
# Icarus images for d_cosim
# ----------------------------------------------------------------------------

.PHONY: cosim
cosim: $(LOGIC_DIR)/rx_deser2_rtl.vvp $(LOGIC_DIR)/rx_deser2_gates.vvp

$(LOGIC_DIR)/rx_deser2_rtl.vvp: rtl/rx_deser2.sv
	@mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -g2012 -o $@ $<

# The netlist carries no timescale, so a one-line header goes first
$(LOGIC_DIR)/rx_deser2_gates.vvp: $(LOGIC_DIR)/rx_deser2.synth.v
	echo '`timescale 1ps / 1ps' > $(LOGIC_DIR)/timescale.v
	$(IVERILOG) -g2012 -s rx_deser2 -o $@ $(LOGIC_DIR)/timescale.v $< $(ASAP7_CELLS_V)

# ----------------------------------------------------------------------------
# Stock OpenROAD flow
# ----------------------------------------------------------------------------

FLOW_RUN_DIR   := build/flow
FLOW_GDS       := $(FLOW_RUN_DIR)/results/asap7/rx_ctrl/base/6_final.gds

.PHONY: flow flow-plot
flow:
	BENCH_DIR=$(FLOW_RUN_DIR) python3 benches/flow.py

# The layout is drawn from the last make flow, which must have finished
flow-plot:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set"; exit 1; }
	@test -f $(FLOW_GDS) || { echo "no $(FLOW_GDS): run make flow first"; exit 1; }
	$(PYTHON_EXE) tools/plot_layout.py $(FLOW_GDS) doc/flow_layout.png

# ============================================================================
# logic.mk   synthesis of the 1:2 stage to ASAP7 cells
# ============================================================================

FLOW_HOME  ?= /opt/orfs/flow
ASAP7_LIBS := $(FLOW_HOME)/platforms/asap7/lib/NLDM
ASAP7_VLOG := $(FLOW_HOME)/platforms/asap7/verilog/stdcell
LOGIC_DIR  := build/logic

# slow corner, regular threshold: the flow platform's own choice
SLOW_LIBS  := SIMPLE_RVT_SS_nldm_211120 INVBUF_RVT_SS_nldm_220122 \
              AO_RVT_SS_nldm_211120 OA_RVT_SS_nldm_211120
SEQ_LIB    := $(ASAP7_LIBS)/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib

.PHONY: synth
synth: $(LOGIC_DIR)/rx_deser2.synth.v

# Yosys reads the cell libraries unpacked, in a copy outside the kit
$(LOGIC_DIR)/lib/%.lib: $(ASAP7_LIBS)/asap7sc7p5t_%.lib.gz
	@mkdir -p $(@D)
	gunzip -c $< > $@

$(LOGIC_DIR)/rx_deser2.synth.v: rtl/rx_deser2.sv mk/synth.tcl $(SLOW_LIBS:%=$(LOGIC_DIR)/lib/%.lib)
	@mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp LIBS="$(SLOW_LIBS:%=$(LOGIC_DIR)/lib/%.lib)" SEQ_LIB="$(SEQ_LIB)" \
	  TOP=rx_deser2 SOURCE=$< OUT=$@ yosys -q -c mk/synth.tcl -l $(LOGIC_DIR)/rx_deser2.synth.log
	@grep -q "ASAP7_75t_R" $@ || { echo "synthesis mapped no ASAP7 cell"; exit 1; }

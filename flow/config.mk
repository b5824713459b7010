# ============================================================================
# config.mk   ORFS design configuration of rx_ctrl on asap7
# ============================================================================

FLOW_DIR                := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT            := $(abspath $(FLOW_DIR)/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export PLATFORM          = asap7
export DESIGN_NAME       = rx_ctrl
export DESIGN_NICKNAME   = rx_ctrl
export VERILOG_FILES     = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE          = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC takes its period from the first clock of the SDC, which is the bit
# clock, so the word clock period is given instead: it bounds all but the
# 1:2 stage.
export ABC_CLOCK_PERIOD_IN_PS = 1143

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60
# A setup margin of 50 ps left the routed block 31 ps further from closing
# at the slow corner than none
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 0
export OR_SEED           = 7
export NUM_CORES        ?= 4

# Synthesis and repair take LVT cells beside RVT. With RVT alone, the
# register read-back and adaptation paths missed the word clock by 195 ps
# at the slow corner after routing.
export ASAP7_USE_VT      = RVT LVT

# A port buffer on CK875 would sit on the word clock's root net, and the
# tree builder skips a root net that drives a buffer (CTS-0105), so only
# inputs get port buffers.
export BUFFER_PORTS_ARGS = -inputs
export PRE_CTS_TCL       = $(FLOW_DIR)/keep_word_clock.tcl

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# =============================================================================
# config.mk: OpenROAD flow settings of cms_sequencer
# =============================================================================

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)..)

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = cms_sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/cms_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)constraint.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

# Both extremes are repaired, not just the typical one that synthesis maps at
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export DIE_AREA      = 0 0 141.12 141.12
export CORE_AREA     = 20.16 20.16 120.96 120.96
export PLACE_DENSITY = 0.5
export MAKE_TRACKS   = $(FLOW_DIR)tracks.tcl

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the tree's leaves, and without a buffer
# distance the root drives too far
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# -----------------------------------------------------------------------------
# Routing and finish
# -----------------------------------------------------------------------------

export FASTROUTE_TCL                = $(FLOW_DIR)fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 64
export OR_SEED                      = 1
export FILL_CELLS                   = sg13g2_fill_1 sg13g2_fill_2

# -----------------------------------------------------------------------------
# Machine
# -----------------------------------------------------------------------------

export NUM_CORES = 2

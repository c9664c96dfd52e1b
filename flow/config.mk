# ==============================================================================
# config.mk  Stock OpenROAD flow settings for seq on ihp-sg13g2
# ==============================================================================
# Read by $FLOW_HOME/Makefile through DESIGN_CONFIG (flow/run.sh).
SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQ_ROOT     := $(patsubst %/,%,$(dir $(SEQ_FLOW_DIR)))

# ---- design ------------------------------------------------------------------
export DESIGN_NAME        = seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SEQ_ROOT)/rtl/seq.sv
export SDC_FILE           = $(SEQ_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- timing corners ------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ---- floorplan and placement ------------------------------------------------------
export CORE_UTILIZATION   = 25
export PLACE_DENSITY      = 0.60

# ---- clock tree ----------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- routing ------------------------------------------------------------------
# The platform's tracks miss the cells' grid; flow/run.sh writes both files.
export MAKE_TRACKS        = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL      = $(WORK_HOME)/fastroute.tcl

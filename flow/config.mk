# ----------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the test counter
# ----------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ---------------------------------------------------------------- design
export DESIGN_NAME        = tatune_counter
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/tatune_counter.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.10

# ---------------------------------------------------------------- floorplan
# The power ring needs a core of about 100 um and 20 um beside it. The
# core edges sit on the site grid (0.48 um) and the rows (3.78 um).
export DIE_AREA    = 0 0 150 150
export CORE_AREA   = 20.16 22.68 129.60 128.52
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the clock nets as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------- routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b, so only fill cells close the rows.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export DESIGN_NAME = sar_trim
export PLATFORM = ihp-sg13g2

export LUNDET_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(LUNDET_ROOT)/rtl/sar_trim.sv
export SDC_FILE = $(LUNDET_ROOT)/flow/sar_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring needs a core of 100 um with 20 um around it, far more than the logic needs.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export MAKE_TRACKS = $(LUNDET_ROOT)/flow/tracks.tcl

# CLOCK TREE
# Liberty allows a fanout of 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(LUNDET_ROOT)/flow/fastroute.tcl
export OR_SEED = 1

# Decap cells beside the fill break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

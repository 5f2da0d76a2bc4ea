# March C- controller in the stock ihp-sg13g2 flow

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# design
export DESIGN_NAME = march_bist
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/march_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/march_bist.sdc

# corners, all from the kit's own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan and placement
export CORE_UTILIZATION = 30

# clock tree
# Liberty limits every net to a fanout of 8, the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
# The port delays are counted from the mean clock arrival at the registers, which exists only once
# the tree is built. The flow's own repair after the tree is skipped, and post_cts.tcl reads the SDC
# again and repairs against the port budgets that follow the tree.
export HOLD_SLACK_MARGIN = 0.15
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
export MARCH_BIST_SDC = $(SDC_FILE)

# routing
# The platform's tracks miss the cell grid (0.48 um sites, 0.42 um row pitch), so the tracks are
# laid on that grid and the router is given more room.
export MAKE_TRACKS = $(PROJECT_DIR)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Decap cells are left out of the fill, because they are not clean once placed after routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

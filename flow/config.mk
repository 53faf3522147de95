# null_search through the stock ORFS flow on ihp-sg13g2
export DESIGN_NAME = null_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/null_search.sv
export SDC_FILE = $(DESIGN_DIR)/null_search.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired with 0.1 ns to spare, for the step from placement estimates to the extracted routing.
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The platform's power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# clock tree
# Liberty's fanout limit of 8 also binds the tree, so the leaf clusters stay at 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1

# autoload_sequencer on ihp-sg13g2, read by the stock ORFS Makefile from a run folder
export DESIGN_NAME = autoload_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/autoload_sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners, from the kit's own Liberty
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
# The core corners sit on the site grid (0.48 by 3.78), 18 um in from the die edge to leave room for
# the platform's TopMetal power ring. About 3,200 um2 of cells fill the core to roughly half.
export DIE_AREA = 0 0 116.64 117.18
export CORE_AREA = 18.24 18.9 98.4 98.28
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one thread, fixed seed
export NUM_CORES = 1
export OR_SEED = 1

# rx_logic through the stock OpenROAD flow (ORFS at $FLOW_HOME) on IHP SG13G2.
# Run by flow/run.py: make -C $FLOW_HOME DESIGN_CONFIG=<this file>; every result lands under build/flow/.

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJ_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = rx_logic
export PLATFORM    = ihp-sg13g2
export WORK_HOME   = $(PROJ_DIR)/build/flow

# SystemVerilog through yosys's built-in slang front end (all files at once)
export VERILOG_FILES = $(sort $(wildcard $(PROJ_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset when POST_CTS_TCL runs: the same file under a name of the project's own
export RX_LOGIC_SDC = $(FLOW_DIR)/constraint.sdc

# Four threads: in the sign-off run the flow starts beside the four lane corners (one core each)
# on an 8-core machine; on two cores the same work is only time-sliced
export NUM_CORES = 4

# Floorplan: cells on 55 % of the core (a 430 um die); a free site each side of every cell for
# its Metal2 pin access
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.65
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Repair at both Liberty corners (slow 1.08 V 125 C, fast 1.32 V -40 C), not the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Clock tree: Liberty's fanout limit of 8 binds the tree too; the root needs buffers along its run
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Timing repair after the tree, with the SDC read again against the built tree (flow/post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing tracks on the cells' grid (0.48 x, 0.42 y on Metal1-Metal5); fastroute keeps most of Metal2 for pin access
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Filler cells only: no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

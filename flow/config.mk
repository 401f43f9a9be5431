# Sequencer on the stock flow

export DESIGN_NAME = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPO_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# design
export VERILOG_FILES = $(REPO_DIR)/rtl/wake_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 1600

# corners
# The flow repairs every corner it is given: slow for setup, fast for hold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
# synthesis maps against the slow corner
export LIB_FILES = $(SLOW_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60
export CORE_MARGIN = 2
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# timing repair
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The port budgets follow the built tree, so repair runs after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export WAKE_SDC = $(SDC_FILE)

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Fillers without decaps, placed before detailed routing so the router sees them.
export FILL_CELLS =
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
export WAKE_FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

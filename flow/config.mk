# Sequencer through the stock ORFS flow on ihp-sg13g2
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Kit Liberty, one corner at each end of the 1.08 to 1.32 V supply range
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Kept interlock cells: dont_touch before the first resizer step, released only for the tree builder
# and for the hold repair in front of them
# (FLOW_KEPT_CELLS, the list of kept cells, comes from flow/flow.py)
export FLOW_DIR          = $(PROJECT_ROOT)/flow
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/floorplan_pre.tcl
export PRE_CTS_TCL       = $(FLOW_DIR)/cts_pre.tcl
export POST_CTS_TCL      = $(FLOW_DIR)/cts_post.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The latency balancer runs out of memory on the gated latch tree (CTS-0033, then CTS-0179 at every latch),
# so the tree is built without insertion-delay balancing; the arguments are the stock ones otherwise.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                  -distance_between_buffers $(CTS_BUF_DISTANCE) -no_insertion_delay

# Hold repaired with a margin; no setup margin, as the request latches' borrowing endpoints sit at 0 slack.
# No buffer removal: the setup repair would take out the hold buffers in front of those latches.
export HOLD_SLACK_MARGIN   = 0.1
export SKIP_BUFFER_REMOVAL = 1

# The power report and the IR drop analysis crash on the interlock loops (Power::findActivity)
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fixed seed of the detailed router
export OR_SEED = 1

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# DESIGN
export DESIGN_NAME     = hs_logic
export DESIGN_NICKNAME = hs_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before POST_CTS_TCL runs, so the SDC is passed again under this name.
export HS_LOGIC_SDC = $(FLOW_DIR)/constraint.sdc

# ABC maps against the slow library, where the CKL paths are tightest. flow/run.sh synthesises
# before the flow starts, with ABC's own mapping (flow/synth.tcl).
export LIB_FILES           = $(SLOW_LIB_FILES)
export SYNTH_NETLIST_FILES = $(WORK_HOME)/synth/hs_logic.v
export CACHED_REPORTS      = $(WORK_HOME)/synth/synth_stat.txt $(WORK_HOME)/synth/synth_check.txt

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.50
export REMOVE_ABC_BUFFERS = 1
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# A site of padding on each side keeps cells from abutting, so the router's pin access looks at
# each cell alone instead of at whole rows of neighbours, which halved its time.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export GPL_ROUTABILITY_DRIVEN             = 0
export GPL_TIMING_DRIVEN                  = 0

# TIMING REPAIR
export TNS_END_PERCENT         = 100
export SETUP_SLACK_MARGIN      = 0.02
export HOLD_SLACK_MARGIN       = 0.05
export SKIP_INCREMENTAL_REPAIR = 1

# CLOCK TREE
# Liberty limits every pin to a fanout of 8, the tree's leaves included.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL         = $(FLOW_DIR)/fastroute.tcl
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/global_route_wire.tcl

# REPORTS
# The bench times the routed layout itself, so the flow's reports after each step and its IR
# drop analysis are left out to save CPU time.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =

# Fill without decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export DESIGN_NAME = txpll_ctrl
export PLATFORM    = ihp-sg13g2

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The platform takes abc's target from the first -period in the SDC, which
# is a Tcl variable there.
export ABC_CLOCK_PERIOD_IN_PS = 2500

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Port delays count from the built tree, so the SDC is read again after clock
# tree synthesis and the timing is repaired then. The flow has unset SDC_FILE
# by that step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export TXPLL_SDC              = $(SDC_FILE)

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

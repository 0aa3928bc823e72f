# PATHS
ARTPIPE_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ARTPIPE_ROOT := $(patsubst %/,%,$(dir $(ARTPIPE_FLOW)))

# DESIGN
export DESIGN_NAME = artpipe_correct
export DESIGN_NICKNAME = artpipe_correct
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(ARTPIPE_ROOT)/rtl/artpipe_correct.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ARTPIPE_FLOW)/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook reads this name.
export ARTPIPE_SDC = $(ARTPIPE_FLOW)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(ARTPIPE_FLOW)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ARTPIPE_FLOW)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(ARTPIPE_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(ARTPIPE_FLOW)/corner_slack.tcl

TRIM_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = kumsid_trim
export DESIGN_NICKNAME = kumsid_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TRIM_FLOW_DIR)/../../rtl/kumsid_trim.sv
export SDC_FILE = $(TRIM_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Threads shared with the rest of CI
export NUM_CORES = 2

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Pins on the top and bottom edges only. A Metal3 pin on a side edge has to pass the
# ring's via stacks at every row, and one such pin held detailed routing for minutes.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CORNERS
# The stock flow repairs only one corner unless both are named here.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree, so the leaf clusters stay at 8 or fewer.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid, so these put Metal1 to Metal5 on the
# 0.48 by 0.42 um grid of the cells.
export MAKE_TRACKS = $(TRIM_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TRIM_FLOW_DIR)/fastroute.tcl

# No decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Test-mode controller in the stock flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = tmctl
export DESIGN_NICKNAME = tmctl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/tmctl.sv
export SDC_FILE = $(FLOW_DIR)/tmctl.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and time at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Repair after the tree in a hook
# The stock step would repair with the placement stage's ideal clocks. The hook reads the SDC
# again with the tree marked as built, so the clocks are propagated while it repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export TMCTL_SDC = $(FLOW_DIR)/tmctl.sdc

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers without decaps, before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# Pins on the top and bottom edges
# On the left and right edges a Metal3 pin can land beside the via stacks that join each row's
# Metal1 rail to the TopMetal1 ring, and detailed routing cannot clear the spacing.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

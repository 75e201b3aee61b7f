FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = pa_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/pa_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/pa_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES = 2

# FLOORPLAN
# The platform's TopMetal straps need a core of about 55 um across, far more than the
# logic, so the die is set by the grid and not by a utilisation.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6

# Tracks on the standard cells' own grid, which the platform's tracks miss
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CORNERS
# Repair runs at both corners at once, so a hold fix at the fast corner is checked
# against setup at the slow one.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export DETAILED_ROUTE_END_ITERATION = 20

# The one random step, improve_placement in detailed placement, keeps its fixed default
# seed of 1, and the router shuffles no nets while OR_SEED is unset.

# The platform's decap cells are left out. They draw Metal1 inside the row, and the flow
# places fill after detailed routing, so they could short routes that the router never saw.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# dufband control logic, ORFS configuration
#
# Read by the stock flow in $(FLOW_HOME) through flow/run_flow.sh, which keeps
# the work folder in the build tree.

# find this folder, whatever the flow's working folder
CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = dufband_ctrl
export DESIGN_NICKNAME = dufband_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CTRL_FLOW_DIR)/../rtl/dufband_ctrl.sv
export SDC_FILE = $(CTRL_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair against both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# size the die for about 25 cells inside the platform's power grid
# The grid's TopMetal straps need a core some 60 um wide or more.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 17.5 17.5 102.5 102.5
export PLACE_DENSITY = 0.6

# align tracks with the cell grid, and fill without decap cells
# The platform's own tracks miss the cells' grid.
export MAKE_TRACKS = $(CTRL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

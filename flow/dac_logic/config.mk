# dac_logic on the kit's stock OpenROAD flow, run by flow/logic_flow.py
export DESIGN_NAME = dac_logic
export PLATFORM    = ihp-sg13g2

PROJECT_ROOT = $(abspath $(DESIGN_DIR)/../..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/dac_logic.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/build/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# Both Liberty corners in every repair step
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

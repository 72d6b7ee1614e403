# dac_logic in the stock OpenROAD flow

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_CONFIG_DIR)/../..)

export DESIGN_NAME = dac_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/dac_logic.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/dac_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Leave 22.5 um or more between core and die edge, and a core of at least
# 53.6 um each way for the two TopMetal stripe pairs of the stock grid.
export DIE_AREA = 0 0 102.72 102.06
export CORE_AREA = 22.56 22.68 80.16 79.38
export PLACE_DENSITY = 0.5

# tracks on the cell grid, and lighter layer adjustment
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst slack at each corner
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corner_slack.tcl

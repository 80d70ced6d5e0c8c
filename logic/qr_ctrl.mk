LOGIC_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = qr_ctrl
export DESIGN_NICKNAME = qr_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_DIR)/qr_ctrl.sv
export SDC_FILE = $(LOGIC_DIR)/qr_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 50000

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export OR_SEED = 1

# Decap cells placed after routing can break Metal1 spacing to the wires, so the fill
# uses plain filler cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

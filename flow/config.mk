# DWA logic, stock flow on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = dwa
export DESIGN_NICKNAME = dwa
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/dwa.sv
export SDC_FILE = $(FLOW_DIR)/dwa.sdc
export SYNTH_HDL_FRONTEND = slang

# Time and repair both corners of the kit's cells
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

# Keep every clock tree buffer within the cells' fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Aim ABC at the 0.5 ns selection path rather than the clock period
export ABC_CLOCK_PERIOD_IN_PS = 500

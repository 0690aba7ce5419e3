# Calibration SAR on ihp-sg13g2

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = duitap_cal
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/duitap_cal.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# The flow erases SDC_FILE before CTS, so the post-CTS hook finds the SDC
# under this name.
export CAL_SDC_FILE = $(SDC_FILE)

# Slow and fast corners, from the platform's SLOW_LIB_FILES and FAST_LIB_FILES
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Small die
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Tracks on the cells' grid
export MAKE_TRACKS = $(PROJECT_DIR)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Clock tree within the Liberty fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

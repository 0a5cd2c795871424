export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(PROJECT_DIR)/flow/sequencer.sdc

# slow and fast Liberty come from the platform's SLOW_LIB_FILES and FAST_LIB_FILES
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.60

# Outputs are left unbuffered, because the macro puts a kit buffer after every one and a
# second buffer here would cost the clock-to-output budget about 0.15 ns.
export BUFFER_PORTS_ARGS = -inputs

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_8

# routing grid on the cells' own pitch
export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

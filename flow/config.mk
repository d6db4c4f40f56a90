SAR_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SAR_ROOT)/rtl/sar.sv
export SDC_FILE = $(SAR_ROOT)/flow/sar.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# the liberty fanout limit of 8 applies to the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(SAR_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(SAR_ROOT)/flow/fastroute.tcl

# fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

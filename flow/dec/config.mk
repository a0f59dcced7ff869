DEC_DIR := $(realpath $(dir $(DESIGN_CONFIG)))
DEC_ROOT := $(realpath $(DEC_DIR)/../..)

export DESIGN_NAME = dec_sinc3
export DESIGN_NICKNAME = dec_sinc3
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DEC_ROOT)/rtl/dec_sinc3.sv
export SDC_FILE = $(DEC_DIR)/constraint.sdc

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# CORNERS
# The stock flow repairs the typical corner alone, so both extremes are given.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# CLOCK TREE
# The library's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# Tracks on the cells' own grid and a lighter layer adjustment route in about a third of the time.
export MAKE_TRACKS = $(DEC_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DEC_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5

# Wake-up sequencer in the stock ORFS flow on ihp-sg13g2
SEQUENCER_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(abspath $(SEQUENCER_DIR)/../..)
PDK_ROOT ?= /opt/pdk
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = wake_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/wake_sequencer.sv
export SDC_FILE = $(SEQUENCER_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The margin of 18 um or more around the core holds the platform's TopMetal power ring.
# The core is far larger than the cells need, because the grid's TopMetal straps
# (a pair every 75.6 um, 13.6 um in) need 53.6 um each way.
export DIE_AREA = 0 0 92.16 94.5
export CORE_AREA = 18.24 18.9 73.92 75.6
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(SEQUENCER_DIR)/make_tracks.tcl

# clock tree
# Liberty limits every net to a fanout of 8, the clock included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(SEQUENCER_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SEQUENCER_DIR)/fill_before_route.tcl

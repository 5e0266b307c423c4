# Sequencer on the stock OpenROAD flow
SEQUENCER_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQUENCER_ROOT := $(patsubst %/,%,$(dir $(SEQUENCER_FLOW_DIR)))
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export SDC_FILE = $(SEQUENCER_FLOW_DIR)/constraint.sdc
export SEQUENCER_SDC = $(SEQUENCER_FLOW_DIR)/constraint.sdc

# Corners, with synthesis at the slow one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
# The margin around the core holds the platform's power ring.
export DIE_AREA = 0 0 95.04 98.28
export CORE_AREA = 17.28 18.9 77.76 79.38
export MAKE_TRACKS = $(SEQUENCER_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW_DIR)/fastroute.tcl
export POST_FLOORPLAN_TCL = $(SEQUENCER_FLOW_DIR)/output_stage.tcl

# Placement
# Only inputs get port buffers, because each enable already has its own lane.
export PLACE_DENSITY = 0.5
export BUFFER_PORTS_ARGS = -inputs

# Clock tree
# Timing repair waits until the tree is built, because the port budgets follow it.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_16
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW_DIR)/post_cts.tcl

# Detailed routing, bounded by its iteration count
export DETAILED_ROUTE_END_ITERATION = 64

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

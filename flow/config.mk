FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# every stage writes under build/, never into the flow's own tree
export WORK_HOME ?= $(PROJECT_DIR)/build/flow

# native reader, because read_slang folds the clock-gate latch's asynchronous clear into logic
export SYNTH_HDL_FRONTEND =

# corners
STDCELL_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# the platform's grid needs a core at least 53.6 um wide and high for one pair of its top-metal stripes
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# clock tree
# liberty limits every net to a fanout of 8, the clock tree's too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# route
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells, because their Metal1 covers most of the cell and the flow places fillers
# after detailed routing, over wires already drawn
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# eg_seq on the stock ORFS flow for ihp-sg13g2, run by flow/eg_seq.sh

project := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
kit_lib := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = eg_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(project)/rtl/eg_seq.sv
export SDC_FILE      = $(project)/flow/eg_seq.sdc

# Kit Liberty, timed at both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(kit_lib)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# Floorplan
# The platform's power straps need a core at least 54 um wide, so the block
# is larger than its 1100 um2 of cells would ask for.
export DIE_AREA  = 0 0 96 96
export CORE_AREA = 17.5 17.5 78.5 78.5

# Routing
# The platform's tracks miss the cell grid, so eg_seq.sh writes tracks at the
# layer pitches (0.48 um across, 0.42 um up) into the work folder. With
# FASTROUTE_TCL empty, the global router takes the adjustment below in place of
# the platform's 0.05.
export MAKE_TRACKS   = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Clock tree
# Liberty's fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# Fill
# The kit's decaps are left out, and the fillers go in before detailed routing
# (fill.tcl, also written by eg_seq.sh), where the router sees them.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(WORK_HOME)/fill.tcl

# Fixed router seed
export OR_SEED = 1

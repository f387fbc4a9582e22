FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FLOW_CELLS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

export DESIGN_NAME     = gyrat_seq
export DESIGN_NICKNAME = gyrat_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_SOURCE)/../rtl/gyrat_seq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE)/gyrat_seq.sdc

# CORNERS
# The flow repairs setup at the slow corner and hold at the fast one in the same session.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(FLOW_CELLS)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(FLOW_CELLS)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES     = $(FLOW_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES         = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree, so leaf clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid, so both pitches are set on Metal1 to Metal5.
export MAKE_TRACKS   = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

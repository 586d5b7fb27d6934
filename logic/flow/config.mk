# odicij_logic through the kit's OpenROAD flow scripts (ihp-sg13g2)
FLOW_SOURCES := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ODICIJ_ROOT  := $(abspath $(FLOW_SOURCES)/../..)
KIT_LIBERTY  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = odicij_logic
export DESIGN_NICKNAME = odicij_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(ODICIJ_ROOT)/logic/*.sv))
export SDC_FILE           = $(FLOW_SOURCES)/odicij_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Both timing corners in every stage; synthesis maps against the slow one, as make synth does
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# Floorplan
# The core is sized from the netlist, so ABC's buffers go before it is drawn
export PRE_FLOORPLAN_TCL  = $(FLOW_SOURCES)/pre_floorplan.tcl
export REMOVE_ABC_BUFFERS = 1
export CORE_UTILIZATION  ?= 35
export CORE_ASPECT_RATIO  = 1
export MAKE_TRACKS        = $(FLOW_SOURCES)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_SOURCES)/fastroute.tcl

# Placement
export PLACE_DENSITY     ?= 0.45
export GPL_TIMING_DRIVEN ?= 1
export GPL_ROUTABILITY_DRIVEN ?= 0

# Clock tree
# The Liberty's fanout limit of 8 holds on clock nets too
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1

# Timing repair, once, on global-route parasitics
export HOLD_SLACK_MARGIN  ?= 0.05
export SETUP_SLACK_MARGIN ?= 0.05
export SKIP_LAST_GASP     = 1

# Routing
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The bench reads its own post-route timing, so the stages skip theirs
export SKIP_REPORT_METRICS = 1

# Sequencer on ihp-sg13g2
SEQ_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_DIR)/../../rtl/seq.sv
export SDC_FILE = $(SEQ_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# Floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(SEQ_DIR)/make_tracks.tcl

# Clock tree, held to the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(SEQ_DIR)/fastroute.tcl

# Fill without decap cells, placed ahead of detailed routing, came out clean on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SEQ_DIR)/fill.tcl

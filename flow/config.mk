# Trim search on ihp-sg13g2

export DESIGN_NAME = trimsearch
export PLATFORM = ihp-sg13g2

# Project sources, found from this file
TRIMSEARCH_HOME := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(TRIMSEARCH_HOME)/rtl/trimsearch.sv
export SDC_FILE = $(TRIMSEARCH_HOME)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform reads the period from the SDC with sed, which misses a Tcl variable
export ABC_CLOCK_PERIOD_IN_PS = 9500

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and 30% of each layer held back in global routing
export MAKE_TRACKS = $(TRIMSEARCH_HOME)/flow/tracks.tcl
export FASTROUTE_TCL = $(TRIMSEARCH_HOME)/flow/fastroute.tcl

# Fill without decap cells, and metal fill for the layers that the routing leaves room on
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

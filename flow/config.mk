# sequencer through the stock OpenROAD flow on ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sequencer.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at both ends of the kit's cells
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Repair aims past the 0.1 ns of setup and hold slack that the routed block keeps at
# both corners, because routing takes back part of what the placement estimate gave.
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.15
export TNS_END_PERCENT = 100

# floorplan
# The power ring needs a core of about 100 um or more, which 40% utilisation gives.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# clock tree
# Liberty's fan-out limit of 8 holds on the clock nets too. The tree builder would
# otherwise delay the free-running flip-flops to match the sign registers behind two
# clock gates, which costs the strobes about 0.4 ns at the slow corner, so latency
# balancing is off and hold repair takes up the skew.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -no_insertion_delay
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 1

# Decap cells break Metal1 spacing in the kit's DRC deck, so the rows take fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

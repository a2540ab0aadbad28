# Search logic on the stock flow

# Name the design and its sources
export DESIGN_NAME = cal_search
export DESIGN_NICKNAME = cal_search
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/cal_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# Pass the SDC under a name of our own too, since the flow unsets SDC_FILE before the hook
# after the clock tree runs.
export CAL_SEARCH_SDC = $(SDC_FILE)

# Time the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Size the floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Keep the clock tree within the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree, with the port delays at the mean clock arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Clear the platform's global route script so that the flow applies this layer adjustment of
# 0.3 in place of the script's 0.05.
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Fix the router's seed
export OR_SEED = 1

# Leave the decap cells out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

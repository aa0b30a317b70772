# adc_ctrl on ihp-sg13g2 through the stock flow
flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = adc_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)/../rtl/adc_ctrl.sv
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Clock tree
# The Liberty fanout limit of 8 binds the clock nets too. A buffer distance of
# 50 um adds the branch buffers that keep the root within it (at 100 um the
# root drove all 16 leaf buffers).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Routing
# The platform's tracks miss the cell grid, so they are remade on the cells'
# pitches, with a global-route layer adjustment of 0.3.
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# Fill without decap cells, placed ahead of detailed routing so that the
# route's violation count covers the finished rows.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(flow_dir)/fill_before_route.tcl

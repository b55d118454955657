export DESIGN_NAME     = zardi_sar
export DESIGN_NICKNAME = zardi_sar
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/zardi_sar.sv) $(FLOW_DIR)zardi_clock_gate.v
export SDC_FILE      = $(FLOW_DIR)zardi_sar.sdc

export NUM_CORES = 2

# CORNERS
# Repair and timing see both ends of the kit's range in one session.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(FLOW_DIR)make_tracks.tcl

# CLOCK TREE
# The kit's fanout limit of 8 holds on the clock nets too. The tree's buffers switch on
# every edge, so it is built from the smallest buffer without dummy loads, which the
# block is small enough to allow with no slew, load or fanout violation.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -buf_list sg13g2_buf_1 -dont_use_dummy_load
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Decap cells left out of the fill, so that only plain fillers go in after routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_report.tcl

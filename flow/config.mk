flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = huisarcal_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/huisarcal_ctrl.sv)
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export NUM_CORES = 2

# corners repaired by the flow
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# a dense core keeps the nets short, which the switching power follows
export CORE_UTILIZATION = 70
export PLACE_DENSITY = 0.80
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl

# clock tree
# The Liberty fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The smallest buffer keeps the clock power down. Behind the gates each branch drives a few gates or
# registers, and the 62.5 ns period needs no more.
export CTS_BUF_LIST = sg13g2_buf_1
# The clock gates leave different latencies behind them. They are not balanced with delay buffers or
# dummy loads, which would switch on every edge. Hold is repaired after the tree instead.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -buf_list {$(CTS_BUF_LIST)} -no_insertion_delay \
    -dont_use_dummy_load
export PRE_CTS_TCL = $(flow_dir)/pre_cts.tcl

# The ports are budgeted from the built tree, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export HUISARCAL_SDC = $(SDC_FILE)

# routing
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

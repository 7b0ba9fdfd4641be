# Logic flow on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = fuslo_logic
export PLATFORM = ihp-sg13g2

# Take the sources from the logic build, less the d_cosim wrapper
# A make of its own reads rtl.mk, so that the logic build's targets stay out of the flow's make.
RTL_SOURCES := $(shell cd $(PROJECT_DIR) && MAKEFLAGS= make -s --no-print-directory -f rtl/rtl.mk \
  --eval 'flow-sources: ; @echo $$(RTL_SOURCES)' flow-sources)
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/,$(filter-out %/fuslo_cosim.sv,$(RTL_SOURCES)))
ifeq ($(strip $(VERILOG_FILES)),)
  $(error rtl/rtl.mk gave no RTL_SOURCES)
endif
export SYNTH_HDL_FRONTEND = slang

# Constraints
# The flow drops SDC_FILE before clock tree synthesis, so the hook reads FUSLO_SDC.
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export FUSLO_SDC = $(FLOW_DIR)/constraint.sdc

# Repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Repair setup without the buffer move
# On the filter's high-fanout hold select the buffer move built chains of 20 or more buf_1 in
# series, 2.5 ns on the worst path, while sizing and cloning alone reach the same nets.
export SETUP_MOVE_SEQUENCE = unbuffer,sizedown,sizeup,swap,clone,split

# Floorplan and placement
# A site of padding each side leaves room for the Metal2 pin access that took detailed routing most
# of its time. The whole flow then took 797 s on two cores, where without padding it took 1401 s on
# an RTL with 3% more cells.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree, so leaf clusters stay at 8 sinks and the root gets buffers.
# Every flip-flop but the reset synchroniser sits behind a clock gate, those that load on every edge
# behind one that is always on, so the root drives only gates and no delay buffers balance the gates'
# insertion delay. The tree is built of sg13g2_buf_2 alone, since CTS takes the largest listed buffer
# for the root and the sinks, and it is left without dummy loads.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -buf_list {$(CTS_BUF_LIST)} -dont_use_dummy_load -no_insertion_delay

# Clock gates
# The platform's DONT_USE_CELLS holds sg13g2_lgcp_1 and sg13g2_slgcp_1, which keeps synthesis and the
# resizer from choosing them but leaves an instantiated one alone. A test module's sg13g2_lgcp_1 came
# through the slang front end and every step to the final database under its own name and cell. CTS
# took it as a sink of the root clock and built a tree on its output, and the resizer has no
# equivalent cell to resize it to and removes only buffers.

# Port budgets follow the built tree, so timing is repaired in the hook once the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl

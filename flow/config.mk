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
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree, so leaf clusters stay at 8 sinks and the root gets buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Build the tree of small buffers, since the platform's inference picks sg13g2_buf_16 alone.
# CTS takes the largest listed buffer for the root and the sinks. On the RTL of ff23a79 a list up to
# sg13g2_buf_8 gave a 3.19 mW tree at typical and this one 1.96 mW, both with every slack met.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4
# The clock gates' insertion delay stays balanced. Without it (-no_insertion_delay) the tree lost
# its 14 delay buffers on ref_clk and 2 on div8 and the typical power fell to 2.16 mW, but setup
# from the gated state register into the modulator's code missed by 0.50 ns at the slow corner.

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

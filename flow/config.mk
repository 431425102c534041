# A controller on ihp-sg13g2 with the stock flow, named by ETFUSE_DESIGN (etfuse_ctrl or etfuse64_ctrl)
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# design, with its RTL and constraints named after it
ETFUSE_DESIGN ?= etfuse_ctrl
ifeq ($(filter etfuse_ctrl etfuse64_ctrl,$(ETFUSE_DESIGN)),)
  $(error ETFUSE_DESIGN is '$(ETFUSE_DESIGN)', expected etfuse_ctrl or etfuse64_ctrl)
endif
export DESIGN_NAME = $(ETFUSE_DESIGN)
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(ROOT_DIR)/rtl/$(ETFUSE_DESIGN).sv
export SDC_FILE = $(FLOW_DIR)/$(ETFUSE_DESIGN).sdc
export ETFUSE_SDC = $(SDC_FILE)

# Yosys reads the SystemVerilog through its built-in read_slang
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# clock tree
# The Liberty fanout limit of 8 holds on the clock nets too, so the leaves are
# clustered by 8 and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets count from the mean clock arrival, which exists only once the
# tree is built, so timing is repaired after CTS with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# Plain fillers only, without the platform's decap cells, and placed ahead of
# the detailed router so that its violation count covers them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one thread, so the run repeats exactly
export NUM_CORES = 1

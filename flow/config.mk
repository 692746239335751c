# Sequencer through the sky130hd flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
CELL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sawcol_seq
export DESIGN_NICKNAME = sawcol_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sawcol_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair at the slow and the fast corner of the specification's supply and
# temperature ranges. The kit has no 1.62 V or 85 C library, so the slow one
# is 1.60 V at 100 C and the fast one 1.95 V at -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Leave room for the 5% derate of the sign-off timing run
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5

# The free clock runs at 4 MHz in slow mode, so its tree is built from the
# kit's two smallest clock buffers, without the delay buffers that would
# match its latency to the gated trees' and without dummy loads. With the
# stock arguments the tree took seven clkbuf_16 on the free clock alone;
# with this one it takes three clkbuf_2. The flow's hold repair after the
# clock tree covers the skew between the free and the gated clocks.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2} -no_insertion_delay -dont_use_dummy_load

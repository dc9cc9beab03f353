export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = sky130hd

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/sar_ctrl.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
SKY130_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
# The die is flat, under the right part of fib_dac, and the pins that face the core sit under the
# core's own pins, as layout/fibsar_core.py writes them; the other pins go to the bottom edge.
export DIE_AREA = 0 0 195.04 55.08
export CORE_AREA = 2.76 2.72 192.28 51.68
export PLACE_DENSITY = 0.55
export IO_CONSTRAINTS = $(FLOW_SOURCE)/../build/gds/logic_pins.tcl
export PLACE_PINS_ARGS = -exclude top:* -exclude left:* -exclude right:*

# The stock port buffering picks the delay cell clkdlybuf4s15_1 for every port, which
# accounted for the delay buffers of earlier netlists. The ports are timed against their
# stated loads and delays, so no port buffer is placed.
export DONT_BUFFER_PORTS = 1

# Magic's full rules flag licon.8a inside the kit's own layout of these two cells, so the macro
# could not pass its DRC with them.
export DONT_USE_CELLS += sky130_fd_sc_hd__buf_16 sky130_fd_sc_hd__a2111oi_0

# clock tree
# Every gated clock net has a few sinks at most. The stock tree used clkbuf_16 at every level
# and added delay buffers to balance the latency under each clock gate, which made the tree the
# largest part of the logic's power. Small buffers and no balancing leave skew that the
# hold repair covers at far less cost.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -no_insertion_delay \
    -buf_list sky130_fd_sc_hd__clkbuf_1 -root_buf sky130_fd_sc_hd__clkbuf_1

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

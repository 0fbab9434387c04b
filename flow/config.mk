FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = elvrc_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/elvrc_counter.sv
export SDC_FILE = $(FLOW_DIR)/elvrc_counter.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# ss at 1.60 V and 100 C and ff at 1.95 V and -40 C bound 1.62 to 1.98 V and 0 to 70 C, except
# that the kit has no view above 1.95 V. Its ff views at 1.76 and 1.95 V put the missing 30 mV at
# about 3% of a register's delay and 5% of a clock buffer's, close to the early derate of 0.95.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.6

# hold is repaired to 0.1 ns above zero, because the flow times both corners in one session
# and the figures come from one corner at a time
export HOLD_SLACK_MARGIN = 0.1

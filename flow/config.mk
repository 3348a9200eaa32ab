export DESIGN_NAME = hwp_control
export PLATFORM = sky130hd

# every SystemVerilog file of the logic, read by Yosys's read_slang
HWP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
HWP_RTL ?= $(HWP_ROOT)/rtl
export VERILOG_FILES = $(sort $(wildcard $(HWP_RTL)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HWP_ROOT)/flow/constraint.sdc

# Synthesis with its own abc pass leaves slow ripple adders on sky130hd.
export SYNTH_ARGS = -noabc

# repair at both corners of the sign-off
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# The flow times both corners in one session, sign-off one at a time; the margin covers the difference.
export HOLD_SLACK_MARGIN = 0.1

# small block: utilisation low enough to route at once
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

export NUM_CORES = 1

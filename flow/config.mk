# fg_testctl on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = fg_testctl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/fg_testctl.sv
export SDC_FILE = $(FLOW_DIR)/fg_testctl.sdc
export SYNTH_HDL_FRONTEND = slang

# The die is larger than the cells need, so that the straps of the stock power grid fit.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70

# Repair both Liberty corners, so the slow one sees the reset removal checks.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Routing and the 5% derate take back part of the hold margin.
export HOLD_SLACK_MARGIN = 0.4

# ORFS would hand ABC the SDC's period in ns as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 100000

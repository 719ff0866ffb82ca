# catwalk_ctrl on sky130hd through the stock OpenROAD flow (flow/run.sh)
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)../rtl)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = catwalk_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(RTL_DIR)/catwalk_ctrl.sv $(RTL_DIR)/catwalk_pump_table.sv $(RTL_DIR)/catwalk_clock_gate.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# abc's mapping left less setup slack on the divided clock (logic notes)
export SYNTH_ARGS = -noabc

# Slow and fast library corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# A looser placement than the default 0.6 leaves the detailed router fewer violations to mend
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.45

# Small clock buffers: CTS's own choice, clkbuf_16 throughout, took a third of the power in lock
# at 50 MHz, where the tree needs no such drive (logic notes)
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

export OR_SEED = 1

export DESIGN_NAME = sar_fsm
export PLATFORM    = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_fsm.sv
export SDC_FILE      = $(FLOW_DIR)/sar_fsm.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The logic runs from vdd18 (1.62 to 1.98 V over -20 to 85 C). The fastest
# view in the kit is at 1.95 V, 30 mV short of the top of the rail.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.55
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# RUN
# nproc follows OMP_NUM_THREADS, which a caller may set to 1 for ngspice.
export NUM_CORES := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
export OR_SEED   = 7

# The stock final report gives the worst slack over both corners, so the
# routed slack is written again for each corner on its own.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# Yosys's abc hangs where TERM is unset or dumb, or TMPDIR is long.
export TERM   = xterm
export TMPDIR = /tmp

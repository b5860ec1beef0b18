# Control logic design configuration

export DESIGN_NAME = pll_ctrl
export PLATFORM    = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export FLOW_SCRIPTS := $(PROJECT_ROOT)/flow

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/, \
    pll_pkg.sv pll_reset_sync.sv pll_fbcount.sv pll_watchdog.sv \
    pll_regs.sv pll_trim.sv pll_seq.sv pll_ctrl.sv)
export SDC_FILE = $(FLOW_SCRIPTS)/pll_ctrl.sdc

# ORFS reads the SDC's first period as picoseconds, and this SDC is in nanoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# Repair
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

# Clock tree and repair after it
# The flow's own repair after the tree would keep the port budgets of the ideal clocks.
# The hook sources the SDC again with the tree built and repairs against that.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SCRIPTS)/post_cts.tcl
export LOGIC_SDC = $(SDC_FILE)

# Tie cell padding at every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_SCRIPTS)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_SCRIPTS)/padding.tcl
export PRE_CTS_TCL = $(FLOW_SCRIPTS)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_SCRIPTS)/padding.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_SCRIPTS)/padding.tcl

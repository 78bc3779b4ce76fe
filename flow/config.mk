FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_FOLDER)/..)
LIBERTY_FOLDER := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_fsm
export DESIGN_NICKNAME = cal_fsm
export PLATFORM = sky130hd
export WORK_HOME = $(PROJECT_ROOT)/build/flow

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_fsm.sv
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc

# ORFS unsets SDC_FILE before clock tree synthesis, so the hook finds the SDC under this name.
export CAL_FSM_SDC = $(FLOW_FOLDER)/constraint.sdc

# The period is read from the SDC in ns and handed to abc as ps, so it is given here instead.
export ABC_CLOCK_PERIOD_IN_PS = 50000
export ABC_AREA = 1

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30

# timing repair
# Without a setup margin the repair leaves the cmp input on a delay cell that buffer_ports chose,
# 0.3 ns from failing at the slow corner.
export SETUP_SLACK_MARGIN = 0.5
# The flow repairs hold with both corners in one session and sign-off times each alone, so the
# repair aims a little past zero.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_FOLDER)/post_cts.tcl

# tie cell padding
export PRE_DETAIL_PLACE_TCL = $(FLOW_FOLDER)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_FOLDER)/padding.tcl
export PRE_CTS_TCL = $(FLOW_FOLDER)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_FOLDER)/padding.tcl

# run
export NUM_CORES = 2
export OR_SEED = 1
# Yosys's abc hangs on a TMPDIR other than /tmp.
export TMPDIR = /tmp

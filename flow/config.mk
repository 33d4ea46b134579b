export DESIGN_NAME = sda_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sda_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/sda_cal.sdc

# repair at the two corners that flow/run.sh times
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.2

# clock gating checks, which the stage files lose
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/gating.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/gating.tcl
export PRE_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/gating.tcl

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export NUM_CORES = 1

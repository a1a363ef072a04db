flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
liberty_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ebedge_cal
export DESIGN_NICKNAME = ebedge_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(flow_dir)/../rtl/ebedge_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/ebedge_cal.sdc

# corners of the sign-off timing
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 65
export PLACE_DENSITY = 0.75

# timing repair after the tree, against port budgets that follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export EBEDGE_SDC = $(flow_dir)/ebedge_cal.sdc
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# tie cells keep their distance at every legalisation
export PRE_DETAIL_PLACE_TCL = $(flow_dir)/padding.tcl
export PRE_CTS_TCL = $(flow_dir)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(flow_dir)/padding.tcl

export POST_FINAL_REPORT_TCL = $(flow_dir)/corners.tcl

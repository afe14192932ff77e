# imagquad_trim on sky130hd

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = imagquad_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/imagquad_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/imagquad_trim.sdc

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# The flow repairs at both corners. The kit's ss 100 C 1.60 V and ff -40 C 1.95 V views
# lie beyond the project's 0 to 70 C at both ends and the slow one below its 1.62 V. The
# kit has no 1.98 V view.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# legalisation steps
export PRE_DETAIL_PLACE_TCL = $(PROJECT_DIR)/flow/padding.tcl
export PRE_CTS_TCL = $(PROJECT_DIR)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_DIR)/flow/padding.tcl

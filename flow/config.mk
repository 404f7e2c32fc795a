export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = brolift_logic
export DESIGN_NICKNAME = brolift_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/brolift_logic.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export PROJECT_SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SDC_FILE = $(PROJECT_SDC_FILE)

# CORNERS
# ss at -40 C is slower than at 100 C at 1.60 V, and ff at -40 C is the fastest view.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50

# TIMING REPAIR
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# HOOKS
export POST_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/restore_clock.tcl
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_report.tcl

# Calibration controller on sky130hd

export DESIGN_NAME = calibration_controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/calibration_controller.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# Time and repair at both Liberty corners. Synthesis keeps the platform's typical view.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 0.1 ns, so that the routed slack keeps some room over the repair's estimate
export HOLD_SLACK_MARGIN = 0.1

# slack by corner after routing
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_slack.tcl

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

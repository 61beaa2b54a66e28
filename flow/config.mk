# tafslope_ctrl on sky130hd

export DESIGN_NAME     = tafslope_ctrl
export DESIGN_NICKNAME = tafslope_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(TAFSLOPE_ROOT)/rtl/tafslope_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TAFSLOPE_ROOT)/flow/tafslope_ctrl.sdc

# Time and repair at both Liberty corners
SKY130_HD_LIB       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Report each corner on its own after the final report
export POST_FINAL_REPORT_TCL = $(TAFSLOPE_ROOT)/flow/corner_slack.tcl

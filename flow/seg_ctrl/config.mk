export DESIGN_NAME = seg_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DRASEG_ROOT)/rtl/seg_ctrl.sv
export SDC_FILE      = $(DRASEG_ROOT)/flow/seg_ctrl/constraint.sdc

# timed and repaired at the slow and fast ends of the 1.62 to 1.98 V core rail
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

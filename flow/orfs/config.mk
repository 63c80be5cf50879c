# Nepramp channel control for the ORFS flow

# Paths count from build/flow, where ctrl_flow runs make
export DESIGN_NAME = nepramp_ctrl
export DESIGN_NICKNAME = nepramp_ctrl
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = ../../rtl/nepramp_ctrl.sv
export SDC_FILE = ../../flow/orfs/nepramp_ctrl.sdc
export NEPRAMP_SDC = ../../flow/orfs/nepramp_ctrl.sdc

# Time the slow and fast corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Repair after the tree with the load clock in place
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = ../../flow/orfs/post_cts.tcl

# Skip the metric reports, because report_checks -from may not end where run gates clk ahead of the load clock
export SKIP_REPORT_METRICS = 1

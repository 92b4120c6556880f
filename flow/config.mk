export DESIGN_NAME = radsync_logic
export PLATFORM    = sky130hd

export VERILOG_FILES = $(RADSYNC_ROOT)/rtl/radsync_logic.sv
export SDC_FILE      = $(RADSYNC_ROOT)/flow/radsync_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# ss at 1.60 V and 100 C and ff at 1.95 V and -40 C are the kit's nearest views
# outside the IP's 1.7 to 1.9 V and 0 to 70 C.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55

# Repair and routing
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export OR_SEED = 42

# Reports
export POST_FINAL_REPORT_TCL = $(RADSYNC_ROOT)/flow/corner_slack.tcl

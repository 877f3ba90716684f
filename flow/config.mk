# PALCAP calibration logic, ORFS configuration

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = palcap_cal
export DESIGN_NICKNAME = palcap_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/palcap_cal.sv)
export SDC_FILE = $(FLOW_DIR)/palcap_cal.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Corners
# Only ss_n40C_1v44 is given as the slow corner because it is the slower one
# for this block. On the routed block ss_100C_1v40 left 0.99 ns of setup slack
# against 0.25 ns here, and the fast corner sets the hold slack.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.50

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Repair after the tree in a hook of its own
# The hook sources the SDC again before the repair, so that the port delays
# count from the built tree. SDC_FILE is unset by then, hence PALCAP_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export PALCAP_SDC = $(FLOW_DIR)/palcap_cal.sdc

# Report the slack at each corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_corners.tcl

# Fix the router's seed
export OR_SEED = 1

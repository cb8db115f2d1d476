# Ustov loop logic, stock flow configuration
# Paths follow this file, because the flow runs from its own folder.
USTOV_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = ustov_cosim
export DESIGN_NICKNAME = ustov
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(USTOV_ROOT)/rtl/ustov_*.sv))
export SDC_FILE = $(USTOV_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep the kit's lpflow cells out
export DONT_USE_CELLS += sky130_fd_sc_hd__lpflow_*

# Corners
# ss_n40C_1v60 is picked on purpose for the slow corner. The specification's slow point,
# 1.62 V and 0 C, lies between the kit's ss_n40C_1v60 and ss_100C_1v60, and at 1.6 V the
# cold view is the slower one (inverse temperature dependence), so it bounds that point.
# ff_100C_1v95 is the view nearest to ff_1v98_85c, and the hold margin covers the 30 mV above it.
USTOV_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(USTOV_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(USTOV_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan and repair
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES = 2

# Rename the clock tree for the final report's parasitics
export POST_CTS_TCL = $(USTOV_ROOT)/flow/post_cts.tcl

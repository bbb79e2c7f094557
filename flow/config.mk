export DESIGN_NAME     = rajpipe_calibration
export DESIGN_NICKNAME = rajpipe_calibration
export PLATFORM        = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

# Synthesis
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/rajpipe_calibration.sv)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = LATENCY 4
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export ABC_AREA           = 1

# ORFS takes the period out of the SDC as picoseconds, but the SDC is in
# nanoseconds, so give ABC the 10 MHz period here.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Corners
# ss at 1.60 V and 100 C and ff at 1.95 V and -40 C lie outside the logic
# supply's 1.7 to 1.9 V and -40 to 85 C on either side.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.40

# Timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# The port delays count from the built tree, so repair after the tree waits
# for post_cts.tcl to read the SDC again. SDC_FILE is unset by then, so the
# path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export RAJPIPE_SDC            = $(SDC_FILE)

# ==========================================================================
# config.mk  ORFS settings of the calibration engine
# ==========================================================================
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME        = lodrift_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/lodrift_cal.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis
# The SDC is in ns and ABC takes ps. The clock is slow, so map for area.
export ABC_CLOCK_PERIOD_IN_PS = 976562
export ABC_AREA               = 1

# timing corners
STANDARD_CELL_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STANDARD_CELL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(STANDARD_CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# timing repair
# The stock repair after the tree is replaced by post_cts.tcl, which reads the
# SDC again so that port budgets count from the built tree.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export CAL_SDC_FILE           = $(SDC_FILE)

# figures
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/figures.tcl

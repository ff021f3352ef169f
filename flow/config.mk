# ==============================================================================
# config.mk
# ORFS settings of the adc_logic block
# ==============================================================================

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Eight column slices stand in for the 320 of the array. Every slice is the
# same, so the shared count, strobe and gated clock lines are the only paths
# that scale.
HARDENED_COLUMNS := 8

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = adc_logic
export DESIGN_NICKNAME    = adc_logic
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = COLUMNS $(HARDENED_COLUMNS)
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export FLOW_SDC           = $(SDC_FILE)
export SYNTH_SCRIPT       = $(WORK_HOME)/hooks/synth.tcl

# ABC reads the period in ps
export ABC_CLOCK_PERIOD_IN_PS = 10000

# The clock gate of the column slices maps to the kit's integrated gate
export VERILOG_DEFINES    = -D OPENROAD_CLKGATE

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# ------------------------------------------------------------------------------
# Clock tree and reports
# ------------------------------------------------------------------------------

# Timing is repaired after the tree by a hook instead, which reads the SDC
# again so that the port budgets count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WORK_HOME)/hooks/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(WORK_HOME)/hooks/corner_report.tcl

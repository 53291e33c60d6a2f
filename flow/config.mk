# petring_logic through the stock ASAP7 OpenROAD flow (ORFS): the design's settings.
# Run by flow/run.sh (make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<run folder>).
FLOW_DIR                 := $(dir $(lastword $(MAKEFILE_LIST)))
PROJECT_ROOT             := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME        = petring_logic
export PLATFORM           = asap7

# SystemVerilog through the slang front end built into Yosys (SYNTHESIS is defined by the script)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(PROJECT_ROOT)/flow/petring.sdc

# Synthesis maps onto the slow (WC: SS, 0.63 V, 100 C) library; ABC aims at the fastest clock (fb)
export CORNER             = WC
export ABC_CLOCK_PERIOD_IN_PS = 890

# Placement, repair and the final report time the slow and fast corners in one session
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# About 1,600 cells after synthesis (255 flops): a small square core, loosely placed for easy routing
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.55

# Hold repaired to 20 ps beyond zero, setup to zero (the rows ask for no negative slack)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

# clk_cal's root gate kept through CTS (flow/post_synth.tcl)
export POST_SYNTH_TCL     = $(PROJECT_ROOT)/flow/post_synth.tcl

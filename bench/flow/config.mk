# ----------------------------------------------------------------------------
# bench/flow/config.mk       stock ORFS flow of the sequencer
# ----------------------------------------------------------------------------

FLOW_BENCH := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = dievra_ctrl
export DESIGN_NICKNAME    = dievra_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(FLOW_BENCH)/../../rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_BENCH)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The cold views are the worst at both ends. At 1.60 V the cells are slower
# cold than hot (temperature inversion), and at 1.95 V the flops' clock to
# output, which sets the hold paths, is shortest cold.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# About 1,000 um2 of cells fill this core to 40%. A 40 um core ran at 71%
# and the placer had to raise its density target.
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5 5 55 55
export PLACE_DENSITY      = 0.60

# ----------------------------------------------------------------------------
# Repair and run
# ----------------------------------------------------------------------------

export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
export OR_SEED            = 17
export NUM_CORES          = 2

# ------------------------------------------------------------------------------
# config.mk        ORFS configuration of the power-down sequencer
# ------------------------------------------------------------------------------
# The block is placed and routed for timing and routing only. It is not one of
# the drawn cells that sign-off extracts, and the flow's own LVS step fails as
# installed, so no LVS is claimed for it.

PROJECT_ROOT  = $(abspath $(DESIGN_DIR)/..)
KIT_LIB       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ==== Design ==================================================================
export DESIGN_NAME        = sram_seq
export DESIGN_NICKNAME    = sram_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sram_seq.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ==== Corners =================================================================
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ==== Floorplan ===============================================================
# About 30 cells. The die is set by the power grid, whose met4 and met5
# stripes need a few pitches of 27 um to land.
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.40

# ==== Timing repair ===========================================================
# The port budgets in the SDC follow the built clock tree, so the SDC is read
# again after the tree and the repair runs from post_cts.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export SEQ_SDC                = $(DESIGN_DIR)/constraint.sdc
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# ==== Run =====================================================================
export NUM_CORES = 2

# ==============================================================================
# config.mk   ORFS design settings of the sequencer
# ==============================================================================
# SPANSTEP_ROOT is the project's root, set by flow/run.py.

export DESIGN_NAME     = spanstep_seq
export DESIGN_NICKNAME = spanstep_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(SPANSTEP_ROOT)/rtl/spanstep_seq.sv
export SDC_FILE      = $(SPANSTEP_ROOT)/flow/constraint.sdc

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------
# Liberty has no 1.62 or 1.98 V view, so the nearest supplies stand in. At
# 1.60 V the cold view is the slower one, and at 1.95 V the cold one the
# faster. Synthesis still maps with the typical LIB_FILES.
SPANSTEP_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SPANSTEP_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SPANSTEP_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# =============================================================================
# flow/config.mk
# Sequencer design setup for the stock OpenROAD flow
# =============================================================================

SEQ_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_LIB_DIR    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = dowchop_seq
export DESIGN_NICKNAME    = dowchop_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SEQ_CONFIG_DIR)/../rtl/dowchop_seq.sv
export SDC_FILE           = $(SEQ_CONFIG_DIR)/dowchop_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

# At 1.60 V the ss cells are slower at -40 C than at 100 C, and the ff flops
# are fastest at -40 C, so both corners are taken cold.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.28 54.40
export PLACE_DENSITY = 0.50

# -----------------------------------------------------------------------------
# Repair
# -----------------------------------------------------------------------------

export HOLD_SLACK_MARGIN = 0.10
export TNS_END_PERCENT   = 100

# ==============================================================================
# config.mk : OpenROAD flow settings for the register and decoder
# ==============================================================================

ALDER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = alder_digital
export DESIGN_NICKNAME    = alder_digital
export PLATFORM           = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(ALDER_ROOT)/rtl/alder_sar_slice.sv \
                            $(ALDER_ROOT)/rtl/alder_sequencer.sv \
                            $(ALDER_ROOT)/rtl/alder_logic.sv \
                            $(ALDER_ROOT)/rtl/alder_sar.sv \
                            $(ALDER_ROOT)/rtl/alder_trim_decoder.sv \
                            $(ALDER_ROOT)/rtl/alder_digital.sv
export SDC_FILE           = $(ALDER_ROOT)/flow/alder_digital.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The stock flow repairs a single corner unless both are named.

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 also binds the clock tree.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

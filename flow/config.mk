# ---------------------------------------------------------------------------
# config.mk: decoder settings for the stock OpenROAD flow
# ---------------------------------------------------------------------------

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR    := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export DESIGN_NAME        = kistra_decoder
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/rtl/kistra_decoder.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# The platform names only its typical Liberty, so the kit's slow and fast
# views are listed here. The slow view is the kit's lowest supply, 1.28 V at
# -40 C, the nearest that the kit's Liberty comes to the IP's 0.95 V.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# core on whole sites and rows
export DIE_AREA           = 0 0 40 40
export CORE_AREA          = 5.52 5.44 34.96 35.36

# ----------------------------------------------------------------------------------------------
# config.mk: register on the stock sky130hd flow
# ----------------------------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ----
export DESIGN_NAME        = trim_reg
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/trim_reg.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ----
# The flow repairs only the corners that it is given, so both ends are listed. They are the
# kit's nearest views to 1.62 V at 85 C and 1.98 V at -40 C, and the fast one is 30 mV short
# because the kit has no ff view above 1.95 V. Synthesis still maps on the typical view.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan ----
export DIE_AREA      = 0 0 50 50
export CORE_AREA     = 5 5 45 45
export PLACE_DENSITY = 0.40

# ---- repair ----
export HOLD_SLACK_MARGIN = 0.1

# ==============================================================================
# config.mk    ORFS design settings of the counter
# ==============================================================================

FLOW_DIR   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ------------------------------------------------------------------
export DESIGN_NAME        = counter
export DESIGN_NICKNAME    = counter
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/counter.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- floorplan and placement -------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# ---- corners -----------------------------------------------------------------
# The flow repairs the platform's typical corner alone unless it is given both.
# Hold is repaired to 0.1 ns because the bench extracts with the kit's own
# max and min rules, not the flow's.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---- run limits --------------------------------------------------------------
export NUM_CORES                    = 2
export DETAILED_ROUTE_END_ITERATION = 20

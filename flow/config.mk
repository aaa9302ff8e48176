# =====================================================================
# config.mk   OpenROAD flow settings of the sequencer
# =====================================================================

export DESIGN_NAME           = scrampkey_seq
export DESIGN_NICKNAME       = scrampkey_seq
export PLATFORM              = sky130hd

# benches/seq_flow.py copies the RTL and this folder into one run folder,
# so every file is found beside this one.
export SEQ_FLOW_DIR         := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES         = $(SEQ_FLOW_DIR)/scrampkey_seq.sv
export SDC_FILE              = $(SEQ_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND    = slang
export POST_FINAL_REPORT_TCL = $(SEQ_FLOW_DIR)/corner_slack.tcl

# ---------------------------------------------------------------------
# Timing corners, repaired together
# ---------------------------------------------------------------------

LIBERTY_DIR                  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES        = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN     = 0.2
export SETUP_SLACK_MARGIN    = 0.2

# ---------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------

export CORE_UTILIZATION      = 30
export PLACE_DENSITY         = 0.60

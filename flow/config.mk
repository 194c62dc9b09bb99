export DESIGN_NAME = pentac_encoder
export DESIGN_NICKNAME = pentac_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(PENTAC_ROOT)/rtl/pentac_encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PENTAC_ROOT)/flow/pentac_encoder.sdc

# CORNERS
# Synthesis maps at typical. Every later step times and repairs at slow and fast at once.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# DERATE AT EVERY STEP
export LAYER_PARASITICS_FILE = $(PENTAC_ROOT)/flow/load_step.tcl

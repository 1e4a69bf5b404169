# Recombination logic in the stock flow

export DESIGN_NAME = recomb
export DESIGN_NICKNAME = recomb
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RECOMB_ROOT)/rtl/recomb.sv
export SDC_FILE = $(RECOMB_ROOT)/flow/recomb.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan, clock tree and fill
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export USE_FILL = 1

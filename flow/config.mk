PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = pipit_ctrl
export PLATFORM = ihp-sg13g2

# SOURCES
export VERILOG_FILES = $(PROJECT_DIR)/rtl/pipit_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The default power grid's TopMetal1 straps need a core about 55 um wide, far more than the
# logic fills.
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

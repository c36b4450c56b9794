export DESIGN_NAME = rampf_sequencer
export DESIGN_NICKNAME = rampf_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RAMPF_ROOT)/rtl/rampf_sequencer.sv
export SDC_FILE = $(RAMPF_ROOT)/flow/constraint.sdc

# timing at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# The die is far larger than the logic because the power ring needs a core of
# at least 100 um, 20 um inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.3

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

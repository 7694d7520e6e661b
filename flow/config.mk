export DESIGN_NAME = renda_digital
export DESIGN_NICKNAME = renda
export PLATFORM = ihp-sg13g2

RENDA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

# SOURCES
export VERILOG_FILES = $(RENDA_ROOT)/rtl/sinc3.sv \
                       $(RENDA_ROOT)/rtl/calibration.sv \
                       $(RENDA_ROOT)/rtl/renda_digital.sv
export SDC_FILE = $(RENDA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Without the corner list the flow repairs the typical library alone.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# CLOCK TREE
# The Liberty fanout limit of 8 binds the clock nets too, so leaf clusters stay at 8 and the
# root is buffered along its length.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export OR_SEED = 1

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

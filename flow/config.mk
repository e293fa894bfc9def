# rivdiv_test on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rivdiv_test
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/rivdiv_test.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis
# The 16-bit edge counter must increment within one clk_pre period. At the slow
# corner its carry was too slow with the platform's half-adder map and with
# yosys's own adders (0.40 ns short after routing and repair), so adders are
# built as Kogge-Stone trees. The flow offers those only with hierarchy on.
export ADDER_MAP_FILE :=
export SYNTH_WRAPPED_OPERATORS = 1
export SYNTH_WRAPPED_ADDERS = KOGGE_STONE
export OPENROAD_HIERARCHICAL = 1

# Corners
# The kit has no view at 1.71 V or 85 C, so we take the nearest files that
# enclose the range: 1.60 V, -40 C for slow and 1.95 V, -40 C for fast. Cold
# is the slow side here because of the temperature inversion at low supply. On
# the routed design the setup slack at ss_100C_1v60 was 0.46 ns larger,
# and ff_100C_1v95 left more hold slack than ff_n40C_1v95.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65

export DESIGN_NAME = controller
export DESIGN_NICKNAME = naha_controller
export PLATFORM = sky130hd

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/controller.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs only the corners it is given, so it gets both extremes.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# TIMING REPAIR
# Hold is repaired to 0.1 ns beyond zero, so that the final extraction can take a little back.
export HOLD_SLACK_MARGIN = 0.1

export DESIGN_NAME = woonap_bist
export DESIGN_NICKNAME = woonap_bist
export PLATFORM = sky130hd

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_CONFIG_DIR)))

export VERILOG_FILES = $(PROJECT_DIR)/rtl/woonap_bist.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# VDDH spans 1.62 to 1.98 V at 0 to 70 C. The kit's nearest libraries are ss
# at 1.60 V and 100 C, and ff at 1.95 V and -40 C.
STDCELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

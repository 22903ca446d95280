# ascr2r logic on sky130hd

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = ascr2r_logic
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/ascr2r_logic.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90

# Timing corners nearest to the analog ss_n40C_1v62 and ff_105C_1v98
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

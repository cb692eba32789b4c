# Decoder on sky130hd

export DESIGN_NAME = bias_ctrl
export DESIGN_NICKNAME = bias_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(BIAS_FLOW_DIR)/../rtl/bias_ctrl.sv
export SDC_FILE = $(BIAS_FLOW_DIR)/constraint.sdc

# Time both Liberty corners in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Size the die for the pins
# Forty-five pins need more edge than about 45 cells would give at any
# utilisation, so the die is set directly.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.3

export EQUIVALENCE_CHECK = 0

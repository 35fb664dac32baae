export DESIGN_NAME = kp_seq
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_DIR)/../kp_seq.sv
export SDC_FILE      = $(FLOW_DIR)/kp_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow is ss at 100 C and 1.60 V, fast is ff at -40 C and 1.95 V. The IP runs to 1.98 V, above
# the kit's fastest view.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65
export CORE_MARGIN      = 2

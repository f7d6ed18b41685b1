export DESIGN_NAME = lemixtrim_sar
export PLATFORM = sky130hd

# paths count from this file, so the flow runs as well from a copy of flow/ and rtl/
SAR_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(SAR_FLOW_DIR)/../rtl/lemixtrim_sar.sv
export SDC_FILE = $(SAR_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the slowest and the fastest views over -40 to 85 C: at 1.60 V the cold view is slower
# than the hot one (temperature inversion), and at 1.95 V the cold view is the faster
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65

export HOLD_SLACK_MARGIN = 0.1

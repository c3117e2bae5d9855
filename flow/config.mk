export DESIGN_NAME = acardet_seq
export PLATFORM    = sky130hd

# sources
FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES      = $(FLOW_CONFIG_DIR)/../rtl/acardet_seq.sv
export SDC_FILE           = $(FLOW_CONFIG_DIR)/acardet_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 30

# slow and fast corners
# These are the kit's views nearest the supply limits of 1.62 V and 1.98 V, hot when slow and cold when fast.
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

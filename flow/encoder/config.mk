# Encoder flow configuration

ENCODER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(ENCODER_ROOT)/rtl/encoder.sv
export SDC_FILE = $(ENCODER_ROOT)/flow/encoder/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both sign-off corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65

# Buffer the ports with buf_2, because the default pick is a delay buffer (clkdlybuf4s15_1)
# that costs 0.45 ns at the slow corner on every one-hot input.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

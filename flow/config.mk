# Phase generator on sky130hd

export DESIGN_NAME = phase_gen
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/phase_gen.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners
# The Liberty sets bracket VDDD 1.71 to 1.89 V and -40 to 85 C, the range of the stage.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Floorplan
# The die leaves room for one strap of the met4 and met5 grids.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.35

# Ports get plain buffers, not the delay cells that buffer_ports picks by itself.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export NUM_CORES ?= 2

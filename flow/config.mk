export DESIGN_NAME = ribcoil_cal
export DESIGN_NICKNAME = ribcoil_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(RIBCOIL_ROOT)/rtl/ribcoil_cal.sv
export SDC_FILE = $(RIBCOIL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast liberty
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# floorplan
# the mode logic takes about 4700 um2 of cells, which this die holds at a density of 0.7.
# A denser placement lengthens the path from the trim table to the thermometer flops.
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5.52 5.44 84.64 84.32
export PLACE_DENSITY = 0.7

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

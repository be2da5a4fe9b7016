# Stock OpenROAD flow of xo_ctrl on sky130hd, run by benches/flow.sh
XO_CTRL_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = xo_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(realpath $(XO_CTRL_DIR)/../../rtl/xo_ctrl.sv)
export SDC_FILE = $(XO_CTRL_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# about 50 cells; the core spans two pitches of the met4 and met5 straps
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70

# kit corners just outside the macro's range of 1.62 to 1.98 V and 0 to 70 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The margin also covers the 5% derate of the timing bench. At 0.1 ns the
# release of the count by the synchroniser kept 0.1 ns of removal slack.
export HOLD_SLACK_MARGIN = 0.3

export NUM_CORES = 2
export OR_SEED = 1

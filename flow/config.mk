# fercal_digital on the stock sky130hd flow of $(FLOW_HOME)

FERCAL_HOME ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
FERCAL_RTL ?= $(FERCAL_HOME)/rtl
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export PLATFORM = sky130hd
export DESIGN_NAME ?= fercal_digital
export DESIGN_NICKNAME = $(DESIGN_NAME)
export VERILOG_FILES = $(filter-out %_cosim.sv,$(wildcard $(FERCAL_RTL)/*.sv))
export SDC_FILE = $(FERCAL_HOME)/flow/fercal_digital.sdc

# synthesis
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# The flow repairs timing at both ends of the DVDD range (slow_cold and fast_hot of the
# sign-off), not at its typical Liberty.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The stock repair after the clock tree is replaced by post_cts.tcl, which reads the SDC
# again with the built tree first. SDC_FILE is gone by then, so it travels as FERCAL_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FERCAL_HOME)/flow/post_cts.tcl
export FERCAL_SDC = $(SDC_FILE)

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# run
export NUM_CORES = 2
export OR_SEED = 1

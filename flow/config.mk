# errclk controller flow settings

export DESIGN_NAME = errclk_ctrl
export DESIGN_NICKNAME = errclk_ctrl
export PLATFORM = ihp-sg13g2

# sources and constraints
export CONTROLLER_HOME ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(sort $(wildcard $(CONTROLLER_HOME)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CONTROLLER_HOME)/flow/constraint.sdc
export CONTROLLER_SDC = $(SDC_FILE)

# kit Liberty
# Both corners are repaired, the slow one with 1.08 V at 125 C and the fast one with 1.32 V at -40 C.
export STDCELL_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 4000

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(CONTROLLER_HOME)/flow/make_tracks.tcl

# clock tree
# Liberty limits every net to a fanout of 8, the tree's included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONTROLLER_HOME)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(CONTROLLER_HOME)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

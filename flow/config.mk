export DESIGN_NAME = cp_ctrl
export DESIGN_NICKNAME = cp_ctrl
export PLATFORM = ihp-sg13g2

export CP_CTRL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export CP_CTRL_ROOT := $(abspath $(CP_CTRL_FLOW)/..)

export VERILOG_FILES = $(CP_CTRL_ROOT)/rtl/cp_ctrl.sv
export SDC_FILE = $(CP_CTRL_FLOW)/cp_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 10000

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(CP_CTRL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(CP_CTRL_FLOW)/fastroute.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# finishing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 7

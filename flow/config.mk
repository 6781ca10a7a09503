export PROJECT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT := $(abspath $(PROJECT_FLOW)/..)

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ctrl.sv
export SDC_FILE = $(PROJECT_FLOW)/constraint.sdc
# cts erases SDC_FILE before POST_CTS_TCL reads the constraints again
export CONTROLLER_SDC = $(SDC_FILE)

# CI runs the flow beside ngspice jobs
export NUM_CORES ?= 2
# fixed, for repeatable routes
export OR_SEED = 7

stdcell_lib = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(stdcell_lib)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(stdcell_lib)/sg13g2_stdcell_fast_1p32V_m40C.lib
# synthesis maps against the slow corner
export LIB_FILES = $(SLOW_LIB_FILES)

# a 100 um core on the sites' 0.48 by 3.78 grid, 20 um inside the die for the power ring
export DIE_AREA = 0 0 141.12 143.64
export CORE_AREA = 20.16 22.68 120.96 120.96
export PLACE_DENSITY = 0.5

export MAKE_TRACKS = $(PROJECT_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_FLOW)/fastroute.tcl

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100

# the ports' budgets are timed on the built tree, not in cts's own repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_FLOW)/post_cts.tcl
# repair margins, as sign-off times one corner at a time
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# the platform's fillers without its decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# ctrl through the stock OpenROAD flow of the kit (ORFS, platform ihp-sg13g2); flow/run.sh runs it.
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(FLOW_DIR)../rtl/ctrl.sv
export SDC_FILE        = $(FLOW_DIR)ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one run
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# about 40 cells; the platform's power ring wants a core of 100 um or more, 20 um inside the die
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and the router's layer adjustment to match
export MAKE_TRACKS   = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# fill cells only: the decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

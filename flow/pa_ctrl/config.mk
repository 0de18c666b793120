export DESIGN_NAME = pa_ctrl
export PLATFORM    = ihp-sg13g2

PA_CTRL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
PA_CTRL_ROOT := $(abspath $(PA_CTRL_FLOW)/../..)

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PA_CTRL_ROOT)/rtl/pa_ctrl.sv \
                       $(PA_CTRL_ROOT)/rtl/pa_ctrl_clock_gate.sv
export SDC_FILE      = $(PA_CTRL_FLOW)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core is kept above 54 um wide, since the stock power grid fails on TopMetal1 (PDN-0185) in a narrower one.
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.3
export MAKE_TRACKS = $(PA_CTRL_FLOW)/make_tracks.tcl

# clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# route
export FASTROUTE_TCL = $(PA_CTRL_FLOW)/fastroute.tcl

# Decap cells are left out of the fill because they break DRC when placed before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

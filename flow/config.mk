export TAMSEL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# DESIGN
export DESIGN_NAME = tamsel_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(TAMSEL_FLOW)/../rtl/tamsel_ctrl.sv
export SDC_FILE = $(TAMSEL_FLOW)/tamsel_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS: repair at both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# 28,700 um2 of cells, ~50 %
export DIE_AREA = 0 0 280 280
# power ring: core over 100 um, 20 um in
export CORE_AREA = 20 20 260 260
export PLACE_DENSITY = 0.6

# CLOCK TREE: Liberty fanout 8
export CTS_CLUSTER_SIZE = 8
# root fanout within 8
export CTS_BUF_DISTANCE = 50

# ROUTING: tracks on the cells' grid
export MAKE_TRACKS = $(TAMSEL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TAMSEL_FLOW)/fastroute.tcl

# FILL: no decaps (M1.b)
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

# RUN
export OR_SEED = 20261222
export NUM_CORES = 2

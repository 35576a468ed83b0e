# Decoder flow settings, shared by fx_ctrl and fx_pair

FOULEX_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FOULEX_ROOT := $(abspath $(FOULEX_FLOW)/..)

export DESIGN_NAME = $(DECODER)
export PLATFORM = ihp-sg13g2

# Lay out the project's own gate netlist, the one that the logic bench and the whole-circuit runs use
export SYNTH_NETLIST_FILES = $(FOULEX_ROOT)/build/logic/$(DECODER).v
export VERILOG_FILES = $(FOULEX_ROOT)/rtl/$(DECODER).sv
export SDC_FILE = $(FOULEX_FLOW)/$(DECODER)/constraint.sdc

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The platform's power ring needs a core of about 100 um, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.3

# Tracks on the cells' grid, and fill cells without decaps, which break rule M1.b
export MAKE_TRACKS = $(FOULEX_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(FOULEX_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
export OR_SEED = 1

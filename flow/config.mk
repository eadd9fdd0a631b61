# DIGIT engine flow settings

export DESIGN_NAME = digit_engine
export PLATFORM = ihp-sg13g2

# project folders
DIGIT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
DIGIT_ROOT := $(abspath $(DIGIT_FLOW)/..)

# sources and constraints
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(DIGIT_ROOT)/rtl/digit_encoder.sv $(DIGIT_ROOT)/rtl/digit_engine.sv
export SDC_FILE = $(DIGIT_FLOW)/constraint.sdc

# The flow unsets SDC_FILE before the clock tree step, whose hook sources
# the constraints again; this name carries the path there.
export DIGIT_SDC = $(DIGIT_FLOW)/constraint.sdc

# timing corners
# Hold is repaired to 0.1 ns, which routing and the sign-off derate may eat into.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 260 260
export CORE_AREA = 20 20 240 240
export PLACE_DENSITY = 0.6

# clock tree
# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DIGIT_FLOW)/post_cts.tcl

# routing
export MAKE_TRACKS = $(DIGIT_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(DIGIT_FLOW)/fastroute.tcl

# fill
# Decap cells break rule M1.b, so fill with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

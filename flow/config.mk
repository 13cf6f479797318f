# Tuner, RTL to GDS on the kit's stock flow

TUNER_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = tuner
export DESIGN_NICKNAME = tuner
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TUNER_FLOW)/../rtl/tuner.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TUNER_FLOW)/constraint.sdc

# Map for area at the faster clock, osc_div at 140 MHz, because the flow would take the first period in the SDC
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 7143

# Repair at both Liberty corners, not at the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# Spread the cells, because at a placement density of 0.7 the detailed router spent 8.7 minutes on pin access
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.45
export MAKE_TRACKS = $(TUNER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TUNER_FLOW)/fastroute.tcl

# Clock tree within the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets follow the built tree, so the SDC is read again before the repair after the tree.
# The flow unsets SDC_FILE by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TUNER_FLOW)/post_cts.tcl
export TUNER_SDC = $(TUNER_FLOW)/constraint.sdc

# Plain fill only, because the decap cells break Metal1 spacing in the kit's deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

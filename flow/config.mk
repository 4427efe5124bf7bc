KRAIT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KRAIT_ROOT := $(abspath $(KRAIT_FLOW)/..)

# DESIGN
export DESIGN_NAME = krait_control
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(KRAIT_ROOT)/rtl/krait_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KRAIT_FLOW)/krait_control.sdc
export ABC_CLOCK_PERIOD_IN_PS = 4000

# CORNERS
# Repair against both Liberty corners, with some hold margin for the difference
# between one multi-corner session and sign-off's single-corner ones.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(KRAIT_FLOW)/make_tracks.tcl

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port budgets follow the built tree, so timing is repaired after CTS only
# once the SDC has been read again (post_cts.tcl). SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KRAIT_FLOW)/post_cts.tcl
export KRAIT_SDC = $(SDC_FILE)

# ROUTING
export FASTROUTE_TCL = $(KRAIT_FLOW)/fastroute.tcl

# FILL
# Decap cells are left out because they break spacing to the routed wires.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

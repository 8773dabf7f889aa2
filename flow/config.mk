# lulsar SAR logic flow configuration

LULSAR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LULSAR_ROOT := $(abspath $(LULSAR_FLOW)/..)

export DESIGN_NAME     = lulsar_sar
export DESIGN_NICKNAME = lulsar_sar
export PLATFORM        = ihp-sg13g2

# The clock gate of DOUT is the kit's sg13g2_lgcp_1 under this define
export VERILOG_FILES   = $(LULSAR_ROOT)/rtl/lulsar_sar.sv \
                         $(LULSAR_ROOT)/rtl/lulsar_clock_gate.sv
export VERILOG_DEFINES = -DLULSAR_STDCELL_GATE
export SDC_FILE        = $(LULSAR_FLOW)/lulsar_sar.sdc
# SDC_FILE is unset by the time of POST_CTS_TCL
export LULSAR_SDC      = $(SDC_FILE)

# Repair at both corners; the platform gives SLOW_LIB_FILES and FAST_LIB_FILES
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: about 130 cells from synthesis, 200 once buffered
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60
export MAKE_TRACKS       = $(LULSAR_FLOW)/tracks.tcl
# Pins on the top and bottom edges only: the rails' via stacks to the ring
# line the left and right edges, and a pin between them took the router 17
# iterations (50 s) to clear
export PLACE_PINS_ARGS   = -exclude left:* -exclude right:*

# Clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LULSAR_FLOW)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(LULSAR_FLOW)/fastroute.tcl
# No decap cells as fill
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Fixed seed of the detailed router
export OR_SEED = 1

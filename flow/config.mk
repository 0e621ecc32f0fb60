# braidmon_counter through the stock ORFS flow on ihp-sg13g2

BRAIDMON_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BRAIDMON_ROOT := $(abspath $(BRAIDMON_FLOW)/..)
BRAIDMON_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = braidmon_counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BRAIDMON_ROOT)/rtl/braidmon_counter.sv
export SDC_FILE = $(BRAIDMON_FLOW)/braidmon_counter.sdc
export SYNTH_HDL_FRONTEND = slang

# Liberty from the PDK, the same files as the project's own synthesis
export TYP_LIB_FILES = $(BRAIDMON_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(BRAIDMON_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(BRAIDMON_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(BRAIDMON_FLOW)/tracks.tcl

# Clock tree, with the Liberty fanout limit of 8 on every buffer
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The stock post-tree repair would time the ports against the ideal clock, so it runs
# in the hook after the SDC has been read again with the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BRAIDMON_FLOW)/post_cts.tcl
export BRAIDMON_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(BRAIDMON_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# rubvco_selftest on sky130hd

SELFTEST_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SELFTEST_ROOT := $(abspath $(SELFTEST_FLOW)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Name the design
export DESIGN_NAME = rubvco_selftest
export DESIGN_NICKNAME = rubvco_selftest
export PLATFORM = sky130hd

# Read the RTL with slang
export VERILOG_FILES = $(SELFTEST_ROOT)/rtl/rubvco_selftest.sv
export SDC_FILE = $(SELFTEST_FLOW)/rubvco_selftest.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# Repair at both corners
# The slow corner is cold, because these cells are slower at -40 C than at 100 C at 1.60 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Repair after the tree
# The port delays count from the built tree, so the SDC is read again before timing repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SELFTEST_FLOW)/post_cts.tcl
export SELFTEST_SDC = $(SDC_FILE)

# Pad conb_1 at every legalisation
# Next to some cells it breaks npc.2.
export PRE_DETAIL_PLACE_TCL = $(SELFTEST_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SELFTEST_FLOW)/padding.tcl
export PRE_CTS_TCL = $(SELFTEST_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SELFTEST_FLOW)/padding.tcl

# Size the floorplan
export CORE_UTILIZATION = 45
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# Limit detailed routing
export DETAILED_ROUTE_END_ITERATION = 20

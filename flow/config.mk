# luce_ctrl through the kit's stock OpenROAD flow on ASAP7:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<run folder>
# flow/flow.py runs it from the project's sources in its own folder under $SIGNOFF_DIR and reads
# the routed result at the slow and fast corners, one at a time.

LUCE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# the logic's sources: luce_ctrl and every module it instantiates (RTL_CTRL_SRC of rtl/rtl.mk)
include $(LUCE_ROOT)/rtl/rtl.mk

export PLATFORM        = asap7
export DESIGN_NAME     = luce_ctrl
export DESIGN_NICKNAME = luce_ctrl

# SystemVerilog through Yosys's built-in slang front end (the stock flow's read_slang)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(LUCE_ROOT)/,$(RTL_CTRL_SRC))

# the constraints, in ps and fF; LUCE_SDC is read again once the clock tree is built
export LUCE_SDC = $(LUCE_ROOT)/flow/luce_ctrl.sdc
export SDC_FILE = $(LUCE_SDC)

# synthesis at the slow corner; placement, tree and routing repair at slow and fast together
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# regular-threshold cells, with the kit's low-threshold ones open to the repair's threshold swap:
# the StrongARM's decision, retimed on ref's falling edge, has half a reference period through
# the accumulator and the delta-sigma into the DAC register (design review R6)
export ASAP7_USE_VT = RVT LVT

# hold repaired 20 ps past zero (units of the kit: ps), so that the 5 % derate of the reading at
# each corner alone does not take it under
export HOLD_SLACK_MARGIN = 20

# repair after the tree in POST_CTS_TCL (flow.py writes it into the run folder): the SDC again
# with propagated clocks, then repair_timing_helper and detailed_placement
export SKIP_CTS_REPAIR_TIMING = 1

# a small block: a loose core and placement (denser, detailed routing took most of the flow's
# CPU), no last-gasp repair
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.40
export SKIP_LAST_GASP    = 1

# the router's work: a site of padding each side of a cell in detailed placement (pin access, run
# by global and by detailed routing, took 100 CPU-s each without it), and M2 and M3 held back in
# global routing (flow/fastroute.tcl)
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL = $(LUCE_ROOT)/flow/fastroute.tcl

# steps whose output no row reads: each stage's metric reports and the final IR-drop analysis
# (flow.py stops at the final report, before the GDS merge)
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Control logic through the stock ASAP7 flow: make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk
# WORK_HOME=build/flow (benches/flow.py). The flow's own `make lvs` fails as installed and is not
# run: the platform names no CDL_FILE and no KLAYOUT_LVS_FILE, so its netlist step stops in cdl.tcl.
PLL_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export PLATFORM    = asap7
export DESIGN_NAME = pll_ctrl

export VERILOG_FILES      = $(sort $(wildcard $(PLL_FLOW_DIR)../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PLL_FLOW_DIR)constraint.sdc

# synthesis at the slow corner; the flow then repairs at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

export HOLD_SLACK_MARGIN = 20

export PDN_TCL = $(PLL_FLOW_DIR)pdn.tcl

# a free site beside each cell
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# port delays count from the built tree: the SDC is read again after clock tree synthesis, and
# the flow's own repair there is replaced by flow/post_cts.tcl (SDC_FILE is unset by then)
export PLL_SDC                = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PLL_FLOW_DIR)post_cts.tcl

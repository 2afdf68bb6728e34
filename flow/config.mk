# Akerin logic on ASAP7, stock OpenROAD flow

AKERIN_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
AKERIN_RTL  := $(abspath $(AKERIN_FLOW)/../rtl)

export PLATFORM    = asap7
export DESIGN_NAME = akerin_ctrl

# sources, package first
export VERILOG_FILES = $(addprefix $(AKERIN_RTL)/,akerin_pkg.sv akerin_sync.sv akerin_regs.sv \
                         akerin_seq.sv akerin_bandcal.sv akerin_lockdet.sv akerin_refmon.sv akerin_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang

# constraints
# The flow unsets SDC_FILE before clock tree synthesis, so the hook after it reads AKERIN_SDC. ABC maps
# for fb, the faster clock; the flow's own guess would read the first -period in the file.
export SDC_FILE   = $(AKERIN_FLOW)/akerin_ctrl.sdc
export AKERIN_SDC = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS := $(shell sed -n 's/^set fb_period \([0-9.]*\).*/\1/p' $(AKERIN_FLOW)/akerin_ctrl.sdc)

# corners
# Synthesis maps at the slow corner; placement, the tree, routing and the reports time both.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# timing repair
# Repair after the tree runs in the hook, once the SDC has been read again against the built tree.
export HOLD_SLACK_MARGIN      = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(AKERIN_FLOW)/post_cts.tcl

# final reports at each corner
export POST_FINAL_REPORT_TCL = $(AKERIN_FLOW)/final_report.tcl

# ------------------------------------------------------------------------
# config.mk                ORFS design configuration of the trim logic
# ------------------------------------------------------------------------

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ARBQUAD_ROOT    := $(abspath $(FLOW_DESIGN_DIR)/..)
KIT_LIB_DIR      = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
KIT_RCX_DIR      = $(PDK_ROOT)/sky130A/libs.tech/openlane

# ------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------

export DESIGN_NAME   = arbquad_trim
export PLATFORM      = sky130hd
export VERILOG_FILES = $(ARBQUAD_ROOT)/rtl/arbquad_trim.sv \
                       $(ARBQUAD_ROOT)/rtl/arbquad_chopclk.sv
export SDC_FILE      = $(FLOW_DESIGN_DIR)/arbquad_trim.sdc

# The stock rule reads the SDC period (ns) as picoseconds, so ABC is given
# the 5 us period here.
export ABC_CLOCK_PERIOD_IN_PS = 5000000

# ------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SLOW_RCX_RULES = $(KIT_RCX_DIR)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(KIT_RCX_DIR)/rules.openrcx.sky130A.min.calibre

# ------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# ------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------

export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1

# The flow unsets SDC_FILE before the clock tree step, so the hook reads the
# constraints under a name of its own.
export ARBQUAD_SDC            = $(SDC_FILE)
export POST_CTS_TCL           = $(FLOW_DESIGN_DIR)/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so it is padded at every
# legalisation.
export PRE_DETAIL_PLACE_TCL   = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL            = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(FLOW_DESIGN_DIR)/padding.tcl

# ------------------------------------------------------------------------
# Machine
# ------------------------------------------------------------------------

export NUM_CORES = 1

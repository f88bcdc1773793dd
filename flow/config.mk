# ==============================================================================
# config.mk    Stock flow settings of the pump control logic
# ==============================================================================

export DESIGN_NAME     = pump_ctrl
export DESIGN_NICKNAME = pump_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pump_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/pump_ctrl.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The stock flow repairs one corner unless both are named.

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The stock power grid's pair of TopMetal1 straps needs a core at least
# 54 um wide, so the core is 60 um square and the cells fill a quarter of it.
# The stock margin keeps room for the power ring.

export DIE_AREA      = 0 0 95 95
export CORE_AREA     = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.5
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the tree as well.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Finish
# ------------------------------------------------------------------------------
# Decap cells are left out of the fill, since they break the routing rules
# when placed after detailed routing.

export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/report.tcl

# culdi_agg_ctrl through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2), to routing.
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; flow/run.tcl sets WORK_HOME and NUM_CORES.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = culdi_agg_ctrl
export DESIGN_NICKNAME = culdi_agg_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/culdi_agg_ctrl.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Repair at both Liberty corners, not only the typical one: slow 1.08 V 125 C (setup) and fast 1.32 V -40 C (hold).
export CORNERS = slow fast
# Hold repaired to 50 ps over zero, so the 5 % derated check of each corner alone keeps it.
export HOLD_SLACK_MARGIN = 0.05

# 13 flops and a few gates: the core is set by the power ring's margin, not by the cells.
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree too (13 sinks: two leaves).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y, Metal1 to Metal5) and a lighter layer adjustment.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers only: no decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

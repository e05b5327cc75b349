# ============================================================================
# config.mk  ermo_cic_iq through the stock flow on ihp-sg13g2
# ============================================================================
# ERMO_FLOW is the run folder that ermo/flow.py fills with copies of the RTL,
# of this folder and of the Tcl hooks in flow/.
export DESIGN_NAME        = ermo_cic_iq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ERMO_FLOW)/ermo_cic_iq.sv
export SDC_FILE           = $(ERMO_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Both corners are repaired, each with its own Liberty. The 5% derate is in
# the SDC, so every timing step of the flow sees it.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The kit's Liberty limits every pin to a fanout of 8, the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# Tracks on the cells' own grid route in a third of the time of the
# platform's.
export MAKE_TRACKS   = $(ERMO_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(ERMO_FLOW)/fastroute.tcl

# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(ERMO_FLOW)/corner_slack.tcl

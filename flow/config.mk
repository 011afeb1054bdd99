# ============================================================================
# config.mk  ORFS design configuration of the pulse sequencer
# ============================================================================
# The run-time copy of this file sits in the work folder beside the SDC and
# the Tcl hooks, so DESIGN_DIR names that folder. BOTQUIL_ROOT is set by
# python3 -m botquil.seq_flow.
ifeq ($(BOTQUIL_ROOT),)
  $(error BOTQUIL_ROOT is not set; run python3 -m botquil.seq_flow)
endif

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = botquil_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(BOTQUIL_ROOT)/rtl/botquil_seq.sv
export SDC_FILE           = $(DESIGN_DIR)/botquil_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Timing repair covers both corners, with the kit's own Liberty for the
# logic supply at 1.08 V and 1.32 V. Synthesis maps against the slow view.
STDCELL_LIB               = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES          = $(SLOW_LIB_FILES)

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 50
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.70
export MAKE_TRACKS        = $(DESIGN_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree and timing repair
# ----------------------------------------------------------------------------
# Liberty limits fanout to 8, and the tree is held to it as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
export FASTROUTE_TCL      = $(DESIGN_DIR)/fastroute.tcl

# ORFS places fill after detailed routing, where the kit's decap cells are
# not clean, so only plain fill cells are used.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

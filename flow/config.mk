# ============================================================================
# config.mk    health test settings for the stock flow
# ============================================================================

TOMET_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TOMET_ROOT := $(abspath $(TOMET_FLOW)/..)

# ---- design ----
export DESIGN_NAME        = tomet_health
export DESIGN_NICKNAME    = tomet_health
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(TOMET_ROOT)/rtl/tomet_health.sv
export SDC_FILE           = $(TOMET_FLOW)/tomet_health.sdc
export HEALTH_SDC         = $(TOMET_FLOW)/tomet_health.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ----
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# ---- floorplan ----
export DIE_AREA           = 0 0 160 160
export CORE_AREA          = 20 20 140 140
export PLACE_DENSITY      = 0.60

# The platform's tracks miss the cell grid, which triples the routing time.
export MAKE_TRACKS        = $(TOMET_FLOW)/tracks.tcl
export FASTROUTE_TCL      = $(TOMET_FLOW)/fastroute.tcl

# Decap cells break rule M1.b in the kit's full DRC, so fill cells only.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ---- clock tree ----
# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Port delays count from the built tree, so timing is repaired only after
# the SDC has been read again in the hook.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(TOMET_FLOW)/post_cts.tcl

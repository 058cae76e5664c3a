# ==============================================================================
# config.mk: ORFS design setup of kudrel_correct
# ==============================================================================

DESIGN_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = kudrel_correct
export DESIGN_NICKNAME = kudrel_correct
export PLATFORM        = ihp-sg13g2

# --- Sources -------------------------------------------------------------------
export VERILOG_FILES      = $(DESIGN_ROOT)/rtl/kudrel_pkg.sv \
                            $(filter-out %/kudrel_pkg.sv,$(sort $(wildcard $(DESIGN_ROOT)/rtl/*.sv)))
export SDC_FILE           = $(DESIGN_ROOT)/flow/kudrel_correct.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC's speed script buffers every table net at 25 ns, where no path is near it
export ABC_AREA = 1
# Booth multipliers in the interpolators and the back end: about 370 cells fewer
# each than the plain array, and fewer levels; the adders stay Kogge-Stone
export SYNTH_OPERATIONS_ARGS = -booth -extra-map $(FLOW_HOME)/platforms/common/lcu_kogge_stone.v

# --- Corners -------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# --- Floorplan and placement -----------------------------------------------------
export CORE_UTILIZATION ?= 50
export PLACE_DENSITY    ?= 0.60

# --- Clock tree ----------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# --- Repair --------------------------------------------------------------------
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# --- Routing -------------------------------------------------------------------
# The platform's tracks miss the cells' grid: tracks on the cells' pitches, and a
# lighter layer adjustment, route in about a third of the time.
export MAKE_TRACKS   = $(DESIGN_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_ROOT)/flow/fastroute.tcl

# Decap cells beside wires break M1.b in the kit's deck: plain fill only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

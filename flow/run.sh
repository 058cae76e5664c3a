#!/usr/bin/env bash
# ==============================================================================
# run.sh: kudrel_correct through ORFS, then STA and DRC
# ==============================================================================
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${FLOW_WORK:-$ROOT/build/flow}
VARIANT=${FLOW_VARIANT:-base}
CORES=${NUM_CORES:-2}
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

RESULTS=$WORK/results/ihp-sg13g2/kudrel_correct/$VARIANT
REPORTS=$WORK/reports/ihp-sg13g2/kudrel_correct/$VARIANT
LOGS=$WORK/logs/ihp-sg13g2/kudrel_correct/$VARIANT

# --- Place and route -----------------------------------------------------------
# ORFS runs from the work folder, so that nothing lands under FLOW_HOME
mkdir -p "$WORK"
rm -rf "$RESULTS" "$REPORTS" "$LOGS" "$WORK/objects/ihp-sg13g2/kudrel_correct/$VARIANT"
cd "$WORK"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" FLOW_VARIANT="$VARIANT" \
  NUM_CORES="$CORES" ${FLOW_MAKE_ARGS:-}

# --- Timing at the slow and fast corners -----------------------------------------
RESULTS_DIR=$RESULTS SDC=$ROOT/flow/kudrel_correct.sdc \
  SLOW_LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
  FAST_LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
  openroad -no_init -exit "$ROOT/flow/sta.tcl" | tee "$REPORTS/sta.rpt"

# --- Kit DRC deck on the final GDS --------------------------------------------------
# One thread, main and extra rules, no density: fill is the chip's, not the block's
rm -rf "$WORK/drc"
python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
  --path="$RESULTS/6_final.gds" --topcell=kudrel_correct --run_dir="$WORK/drc" \
  --mp=1 --no_density > "$LOGS/kit_drc.log" 2>&1

#!/usr/bin/env bash
# ==============================================================================
# run.sh : sequencer place and route, then its sign-off figures
# ==============================================================================
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
platform="$flow_home/platforms/ihp-sg13g2"

[ -f "$flow_home/Makefile" ] || { echo "run.sh: no ORFS Makefile under $flow_home" >&2; exit 1; }
command -v openroad >/dev/null || { echo "run.sh: openroad not found" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Place and route
# ------------------------------------------------------------------------------
# Each run starts from an empty folder, so every figure comes from this run.
rm -rf "$work"
mkdir -p "$work/paths"
start=$(date +%s)

if ! (cd "$work" && make -f "$flow_home/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        FLOW_HOME="$flow_home" NUM_CORES=2 finish) > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: ORFS stopped, see build/flow/flow.log" >&2
    exit 1
fi

results="$work/results/ihp-sg13g2/adaplex_seq/base"
reports="$work/reports/ihp-sg13g2/adaplex_seq/base"
logs="$work/logs/ihp-sg13g2/adaplex_seq/base"

# ------------------------------------------------------------------------------
# Timing at both corners
# ------------------------------------------------------------------------------
RESULTS_DIR="$results" SDC="$root/flow/constraint.sdc" \
SLOW_LIB="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
FAST_LIB="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
FIGURES_REPORT="$work/figures.rpt" PATHS_DIR="$work/paths" \
    openroad -no_init -threads 2 -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1 || {
    tail -n 20 "$work/report.log" >&2
    echo "run.sh: timing report failed, see build/flow/report.log" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
python3 "$root/scripts/flow_figures.py" \
    --timing "$work/figures.rpt" \
    --drc "$reports/5_route_drc.rpt" \
    --metrics "$logs/5_2_route.json"
echo "run_s = $(( $(date +%s) - start ))"

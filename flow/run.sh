#!/bin/bash
# =============================================================================
# run.sh  Stock ORFS flow of pll_ctrl, then routed timing
# =============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
work=$out/orfs
log=$out/flow.log

export TMPDIR=/tmp
# nproc follows OMP_NUM_THREADS, which signoff sets to 1 for its simulators,
# so the cores are counted from the affinity alone and OpenROAD's OpenMP
# parts get them all too.
export NUM_CORES=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
export OMP_NUM_THREADS=$NUM_CORES
export WORK_HOME=$work
export LOGIC_ROOT=$root
export RESULTS_DIR=$work/results/sky130hd/pll_ctrl/base
export REPORTS_DIR=$work/reports/sky130hd/pll_ctrl/base

fail() {
  echo "flow: $1; see $log" >&2
  tail -n 30 "$log" >&2 || true
  exit 1
}

# Fresh work area
rm -rf "$work"
mkdir -p "$work"
echo "run.sh: $NUM_CORES cores, work area $work" > "$log"

# Synthesis to detailed route
# The target is the routed database itself, so the fill, final report and
# GDS steps of 'make finish' are never run.
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  "$RESULTS_DIR/5_2_route.odb" >> "$log" 2>&1 || fail "ORFS stopped"

# Routed timing and DRC count
openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$out/report.log" 2>&1 \
  || { log=$out/report.log; fail "routed timing stopped"; }

grep -E '^(setup_slack_ns|hold_slack_ns|route_violations) = ' "$out/report.log" > "$out/figures.txt" || true
[ "$(wc -l < "$out/figures.txt")" -eq 3 ] || { log=$out/report.log; fail "a figure is missing"; }
cat "$out/figures.txt"

#!/usr/bin/env bash
# Logic layout bench
set -euo pipefail
# Run the kit's stock ORFS (platform asap7) on beglo_ctrl at 250 MHz (flow/config.mk,
# flow/constraint.sdc), then print its figures as "name = number" (flow/read_reports.py); progress
# goes to standard error. A failed step, a missing report section or an unparsed line exits non-zero.
# The build goes to $SIGNOFF_DIR/orfs (a signoff run) or build/flow/orfs (by hand); never committed.
ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set (OpenROAD-flow-scripts)}"
# start from an empty build folder
OUT="${SIGNOFF_DIR:-$ROOT/build/flow}"
mkdir -p "$OUT"
OUT="$(cd "$OUT" && pwd)"
WORK="$OUT/orfs"
rm -rf "$WORK"
mkdir -p "$WORK"
export BEGLO_ROOT="$ROOT"
# take NUM_CORES from nproc (1 under signoff, which gives a command bench one thread), or from FLOW_CORES
cores="${FLOW_CORES:-$(nproc)}"
log="$WORK/flow.log"
t0=$(date +%s)
echo "flow: ORFS asap7 beglo_ctrl, NUM_CORES=$cores, build in $WORK (log $log)" >&2
# run every step to the final report, naming each step as it starts; show the log's tail where one fails
set +e
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES="$cores" \
  finish 2>&1 | tee "$log" | { grep --line-buffered -E '^Running [^ ]+\.tcl, stage' || true; } \
  | sed -u "s/^/flow: /" >&2
rc=${PIPESTATUS[0]}
set -e
if [ "$rc" -ne 0 ]; then
  tail -40 "$log" >&2
  echo "flow: an ORFS step failed after $(( $(date +%s) - t0 )) s (see $log)" >&2
  exit 1
fi
echo "flow: ORFS done in $(( $(date +%s) - t0 )) s" >&2
# read the figures from the flow's reports
python3 "$ROOT/flow/read_reports.py" "$WORK"

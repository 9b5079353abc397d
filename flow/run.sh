#!/usr/bin/env bash
# Logic layout bench
set -euo pipefail
# Run the kit's stock ORFS (platform asap7) on beglo_ctrl at 250 MHz (flow/config.mk,
# flow/constraint.sdc), then print its figures as "name = number" (flow/read_reports.py); progress
# goes to standard error. A failed step, a missing report section or an unparsed line exits non-zero.
# A design whose setup slack after global routing is below GRT_STOP_PS is not detail-routed: it
# prints that slack alone.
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
# Global routing's setup slack below this (ps) stops the flow before detail routing, the longest
# step (about 8 of its 13 minutes at one core): from global routing to the routed design the worst
# slack rose by 79 ps (this design) and 92 ps (the regular-threshold cells of tests/faults) in the
# clean-clone CI run of commit efca474, so a design 100 ps short there would need 150 ps, more than
# either, to reach the 50 ps of row flow_setup. Such a run prints global routing's setup slack as
# setup_slack_ps and no other figure.
GRT_STOP_PS=-100
rpt="$WORK/reports/asap7/beglo_ctrl/base/5_global_route.rpt"

# run ORFS to a target, naming each step as it starts; show the log's tail where one fails
run_to() {
  set +e
  make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES="$cores" \
    "$1" 2>&1 | tee -a "$log" | { grep --line-buffered -E '^Running [^ ]+\.tcl, stage' || true; } \
    | sed -u "s/^/flow: /" >&2
  local rc=${PIPESTATUS[0]}
  set -e
  if [ "$rc" -ne 0 ]; then
    tail -40 "$log" >&2
    echo "flow: an ORFS step failed after $(( $(date +%s) - t0 )) s (see $log)" >&2
    exit 1
  fi
}

# route globally, then read the worst setup slack over both corners from global routing's report
run_to grt
grt_slack=$(awk '/^global route report_worst_slack/ { f = 1 } f && /^worst slack max / { print $4; exit }' "$rpt")
if ! [[ "$grt_slack" =~ ^-?[0-9]+(\.[0-9]+)?$ ]]; then
  echo "flow: no worst slack in $rpt" >&2
  exit 1
fi
echo "flow: global routing's worst setup slack $grt_slack ps" >&2
# stop a design far short of setup: print global routing's slack as its one figure (the other
# rows then take no value and fail)
if awk -v s="$grt_slack" -v t="$GRT_STOP_PS" 'BEGIN { exit !(s < t) }'; then
  echo "flow: $grt_slack ps is below $GRT_STOP_PS ps after global routing: not detail-routed; setup_slack_ps is global routing's, hold, DRC and electrical figures are not made" >&2
  echo "setup_slack_ps = $grt_slack"
  exit 0
fi

# detail-route and run every step to the final report
run_to finish
echo "flow: ORFS done in $(( $(date +%s) - t0 )) s" >&2
# read the figures from the flow's reports
python3 "$ROOT/flow/read_reports.py" "$WORK"

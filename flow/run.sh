#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"

platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/band_search/base
logs=$work/logs/ihp-sg13g2/band_search/base

# FRESH RUN
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"

# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp
export WORK_HOME=$work
export NUM_CORES=2

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: make failed, see $work/flow.log" >&2
  exit 1
fi

# ROUTE VIOLATIONS
violations=$(python3 - "$logs/5_2_route.json" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
PYTHON
) || { echo "flow: no violation count in $logs/5_2_route.json" >&2; exit 1; }

# SLACK AT THE SLOW AND FAST CORNERS
export FLOW_RESULTS=$results
export FLOW_SDC=$root/flow/constraint.sdc
export SLOW_LIB_FILES=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
openroad -exit -no_init -no_splash "$root/flow/slack.tcl" > "$work/slack.log" 2>&1 || {
  tail -n 20 "$work/slack.log" >&2
  echo "flow: timing failed, see $work/slack.log" >&2
  exit 1
}

worst() {
  local values
  values=$(sed -n "s/^$1_slack_\(slow\|fast\)_ns = \([-0-9.]*\)$/\2/p" "$work/slack.log")
  [ "$(printf '%s\n' "$values" | grep -c .)" -eq 2 ] || { echo "flow: $1 slack not read at both corners" >&2; return 1; }
  printf '%s\n' "$values" | sort -g | head -n 1
}
setup=$(worst setup) || exit 1
hold=$(worst hold) || exit 1

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"

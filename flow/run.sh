#!/bin/sh
# Sequencer through the stock OpenROAD flow, with its slow and fast corners
set -eu

: "${FLOW_HOME:?FLOW_HOME must point to the OpenROAD flow scripts}"
source_dir=$(cd "$(dirname "$0")" && pwd)
work="${SIGNOFF_DIR:-build}/flow"

rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# flow
# Make runs from the work folder, since some steps write into the current folder.
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$source_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish >"$work/flow.log" 2>&1); then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

logs="$work/logs/ihp-sg13g2/sequencer/base"

# routing violations
violations=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$logs/5_2_route.json") || { echo "no violation count in $logs/5_2_route.json" >&2; exit 1; }

# final timing, both corners
(cd "$work" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$source_dir/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    run RUN_SCRIPT="$source_dir/final_timing.tcl" RUN_LOG_NAME_STEM=final_timing \
    >"$work/final_timing.log" 2>&1) \
  || { tail -n 40 "$work/final_timing.log" >&2; exit 1; }
setup=$(sed -n 's/^setup_slack_ns = \(-\{0,1\}[0-9.]*\)$/\1/p' "$work/final_timing.log")
hold=$(sed -n 's/^hold_slack_ns = \(-\{0,1\}[0-9.]*\)$/\1/p' "$work/final_timing.log")

case "$violations" in
  ''|*[!0-9]*) echo "route violations unreadable: '$violations'" >&2; exit 1 ;;
esac
for figure in "$setup" "$hold"; do
  case "$figure" in
    ''|*[!0-9.-]*) echo "slack unreadable: '$figure'" >&2; exit 1 ;;
  esac
done

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"

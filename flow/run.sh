#!/usr/bin/env bash
# ============================================================================
# run.sh  Sequencer through the stock OpenROAD flow to a routed GDS
# ============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# ABC fails on long temporary paths
export TMPDIR=/tmp

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "seq_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi

results="$work/results/ihp-sg13g2/seq/base"
logs="$work/logs/ihp-sg13g2/seq/base"
for file in "$results/6_final.gds" "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    if [ ! -s "$file" ]; then
        echo "seq_flow: $file is missing" >&2
        exit 1
    fi
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Violations left by the detailed router, shorts and spacing plus antenna nets
violations="$(python3 - "$logs/5_2_route.json" <<'PY'
import json
import sys

metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"]
      + metrics["detailedroute__antenna__violating__nets"])
PY
)"

SEQ_RESULTS="$results" openroad -no_init -no_splash -exit "$root/flow/slack.tcl" \
    > "$work/slack.log" 2>&1 || { cat "$work/slack.log" >&2; exit 1; }
cat "$work/slack.log" >&2

slack="$(awk '/^corner (slow|fast) setup_ns/ {
                  corners++
                  if (corners == 1 || $4 < setup) setup = $4
                  if (corners == 1 || $6 < hold) hold = $6
              }
              END { if (corners == 2) printf "%s %s\n", setup, hold }' "$work/slack.log")"
if [ -z "$slack" ]; then
    echo "seq_flow: no slack for both corners in $work/slack.log" >&2
    exit 1
fi

echo "route_violations = $violations"
echo "setup_slack_ns = ${slack% *}"
echo "hold_slack_ns = ${slack#* }"

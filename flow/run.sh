#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

# a folder of its own for each run, because signoff may start several at once
work=${SIGNOFF_DIR:-$root/build}/flow
rm -rf "$work"
mkdir -p "$work/runtime" "$work/klayout"
chmod 700 "$work/runtime"
cd "$work"

# the flow saves pictures through Qt and streams through KLayout, and both would
# otherwise write under /tmp and HOME
export XDG_RUNTIME_DIR=$work/runtime
export XDG_CONFIG_HOME=$work/runtime
export XDG_CACHE_HOME=$work/runtime
export KLAYOUT_HOME=$work/klayout

if ! make -f "$FLOW_HOME/Makefile" \
    FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    RIBCOIL_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

# figures
# the finish metrics are the worst over every corner that the session loaded
python3 - "$work/logs/sky130hd/ribcoil_cal/base" <<'PY'
import json
import sys
from pathlib import Path

logs = Path(sys.argv[1])
route = json.loads((logs / "5_2_route.json").read_text())
final = json.loads((logs / "6_report.json").read_text())

figures = {
    "route_violations": route["detailedroute__route__drc_errors"],
    "setup_slack_ns": final["finish__timing__setup__ws"],
    "hold_slack_ns": final["finish__timing__hold__ws"],
}
for name, value in figures.items():
    print(f"{name} = {float(value):g}")
PY

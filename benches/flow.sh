#!/usr/bin/env bash
set -euo pipefail
root=$PWD
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
cd "$work"
FLOW_DIR_LNA=$root/flow make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 > flow.log 2>&1 \
  || { tail -20 flow.log; exit 1; }

# figures of the finished block at the slow and fast corners
python3 - <<'PY'
import json
import pathlib

logs = pathlib.Path("logs/ihp-sg13g2/lna_trim/base")
finish = json.loads((logs / "6_report.json").read_text())
route = json.loads((logs / "5_2_route.json").read_text())
counts = ["finish__timing__drv__setup_violation_count", "finish__timing__drv__hold_violation_count",
          "finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout"]
missing = [key for key in counts[:2] + ["finish__timing__setup__ws", "finish__timing__hold__ws"] if key not in finish]
if missing or "detailedroute__route__drc_errors" not in route:
    raise SystemExit(f"flow reports lack {missing or 'detailedroute__route__drc_errors'}")
violations = route["detailedroute__route__drc_errors"] + sum(int(finish.get(key, 0)) for key in counts)
print(f"violations = {violations}")
print(f"setup_slack_ns = {finish['finish__timing__setup__ws']}")
print(f"hold_slack_ns = {finish['finish__timing__hold__ws']}")
print(f"worst_slack_ns = {min(finish['finish__timing__setup__ws'], finish['finish__timing__hold__ws'])}")
PY

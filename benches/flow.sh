#!/usr/bin/env bash
set -euo pipefail
root=$PWD
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
cd "$work"
FLOW_DIR_LNA=$root/flow make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 > flow.log 2>&1 \
  || { tail -20 flow.log; exit 1; }

# the logic's power in each sleep state at the slow corner, from the routed netlist's own activity
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=results/ihp-sg13g2/lna_trim/base
iverilog -g2012 -o sleep_activity "$platform/verilog/sg13g2_stdcell.v" "$results/6_final.v" "$root/flow/sleep_activity.sv" \
  > sleep_activity.log 2>&1 || { cat sleep_activity.log; exit 1; }
for state in en_low mode_sleep; do
  vvp -n sleep_activity +state=$state +vcd=$state.vcd >> sleep_activity.log 2>&1 || { tail -5 sleep_activity.log; exit 1; }
done
PLATFORM_DIR=$platform openroad -exit -no_init "$root/flow/sleep_power.tcl" > sleep_power.log 2>&1 \
  || { tail -20 sleep_power.log; exit 1; }
PYTHONPATH=$root python3 - <<'PY'
import pathlib

from measure.sleep import logic_power_text, read_logic_power

clock_net_farads = float(pathlib.Path("clock_net.txt").read_text().split("=")[1])
pathlib.Path("lna_trim_sleep.txt").write_text(logic_power_text("power_mode_sleep.json", "power_en_low.json", clock_net_farads))
for name, value in read_logic_power("lna_trim_sleep.txt").items():
    print(f"logic_{name} = {value:.4f}")
PY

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

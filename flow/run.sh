#!/usr/bin/env bash
# ascr2r logic through the OpenROAD flow
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${SIGNOFF_DIR:-build}/flow" && cd "${SIGNOFF_DIR:-build}/flow" && pwd)"
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must be set}"

# Start from an empty work folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Run the stock flow up to the final report
# The flow's own LVS fails as installed, so the run stops at the finish stage.
echo "running the OpenROAD flow in $work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish 2>&1 \
    | tee "$work/flow.log" | grep --line-buffered "^Running .*, stage"; then
  tail -n 40 "$work/flow.log"
  echo "the flow failed, see $work/flow.log"
  exit 1
fi
echo "flow finished in $(( $(date +%s) - start )) s"

# Read the figures
# finish__power__total holds the fast corner, the last that the final report writes.
python3 - "$work" <<'PY'
import json, re, sys
from pathlib import Path

work = Path(sys.argv[1])
design = "sky130hd/ascr2r_logic/base"
logs = work / "logs" / design
report = work / "reports" / design / "6_finish.rpt"


def metric(name, key):
    path = logs / name
    values = json.loads(path.read_text())
    value = values.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        sys.exit(f"{key} is not a number in {path}")
    return value


route = "5_2_route.json"
final = "6_report.json"
drc = metric(route, "detailedroute__route__drc_errors")
antenna_nets = metric(route, "detailedroute__antenna__violating__nets")
antenna_pins = metric(route, "detailedroute__antenna__violating__pins")
setup = metric(final, "finish__timing__drv__setup_violation_count")
hold = metric(final, "finish__timing__drv__hold_violation_count")
power_w = metric(final, "finish__power__total")
print(f"route drc errors {drc}, antenna nets {antenna_nets}, antenna pins {antenna_pins}")
print(f"setup violations {setup}, hold violations {hold}")

# Take the worst setup and hold slack over both corners
sections = {}
for block in report.read_text().split("=" * 74):
    lines = block.strip().splitlines()
    if lines:
        sections[lines[0].strip()] = "\n".join(lines[1:])
worst = {}
for check, header in (("setup", "finish report_checks -path_delay max"),
                      ("hold", "finish report_checks -path_delay min")):
    slacks = [float(value) for value in re.findall(r"^\s*(-?[0-9.]+)\s+slack \(", sections.get(header, ""), re.M)]
    if not slacks:
        sys.exit(f"no {check} slack in {report}")
    worst[check] = min(slacks)
print(f"worst setup slack {worst['setup']:.3f} ns, worst hold slack {worst['hold']:.3f} ns")

print(f"violations = {drc + antenna_nets + setup + hold}")
print(f"worst_slack_ns = {min(worst.values()):.3f}")
print(f"power_uw = {power_w * 1e6:.3f}")
PY

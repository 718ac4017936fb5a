#!/usr/bin/env python3
# ============================================================================
# figures.py                   Six flow figures from a finished ORFS run
# ============================================================================
import json
import re
import sys
from pathlib import Path

SLACKS = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"]


def fail(message):
    print(f"figures.py: {message}", file=sys.stderr)
    sys.exit(1)


def read_json(path):
    if not path.is_file():
        fail(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"{path} is not JSON ({error})")


def metric(data, key, path):
    if key not in data:
        fail(f"{path} has no {key}")
    value = data[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        fail(f"{path}: {key} is {value!r}, not a number")
    return value


def main():
    if len(sys.argv) != 2:
        fail("usage: figures.py RUN_FOLDER")
    run = Path(sys.argv[1])
    logs = run / "logs/sky130hd/sescan_logic/base"
    reports = run / "reports/sky130hd/sescan_logic/base"

    # Routing violations after detailed route
    route_json = logs / "5_2_route.json"
    route = read_json(route_json)
    violations = metric(route, "detailedroute__route__drc_errors", route_json)

    # Slack at each corner and derate, from final_timing.tcl
    timing_report = reports / "6_final_timing.rpt"
    if not timing_report.is_file():
        fail(f"{timing_report} is missing")
    timing = {}
    for line in timing_report.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line.strip())
        if not match:
            fail(f"{timing_report}: unparsed line {line!r}")
        timing[match[1]] = float(match[2])
    for name in SLACKS + ["derate_late_pct", "derate_early_pct"]:
        if name not in timing:
            fail(f"{timing_report} has no {name}")

    # Size and power from the final report
    final_json = logs / "6_report.json"
    final = read_json(final_json)
    area = metric(final, "finish__design__instance__area", final_json)
    cells = metric(final, "finish__design__instance__count", final_json)
    utilisation = metric(final, "finish__design__instance__utilization", final_json)
    power = metric(final, "finish__power__total", final_json)

    # Wall and processor time of the make run
    time_file = run / "time.txt"
    if not time_file.is_file():
        fail(f"{time_file} is missing")
    text = time_file.read_text()
    wall = re.search(r"^wall_s = (\d+(?:\.\d+)?)$", text, re.M)
    cpu = re.search(r"^cpu_s = (\d+(?:\.\d+)?) (\d+(?:\.\d+)?)$", text, re.M)
    if not wall or not cpu:
        fail(f"{time_file}: no wall or processor time")

    print(f"route_violations = {int(violations)}")
    for name in SLACKS:
        print(f"{name} = {timing[name]:.3f}")
    print(f"derate_pct = {min(timing['derate_late_pct'], timing['derate_early_pct']):.2f}")
    print(f"area_um2 = {area:.0f}")
    print(f"cells = {int(cells)}")
    print(f"utilisation_pct = {utilisation * 100:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"wall_minutes = {float(wall[1]) / 60:.1f}")
    print(f"cpu_minutes = {(float(cpu[1]) + float(cpu[2])) / 60:.1f}")


main()

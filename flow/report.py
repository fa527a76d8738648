#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

USAGE = "usage: report.py FLOW_FOLDER"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
PLACE = Path("sky130hd") / "wake_seq" / "base"
CLOCK_GATE = ("sky130_fd_sc_hd__or2b_1", "A")


class ReportError(RuntimeError):
    pass


def corner_slacks(path):
    """Slack in ns of each check at each corner, from the flow's 6_corner_slack.rpt."""
    slacks = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise ReportError(f"{path}:{number}: unread line '{line}'")
        try:
            value = float(fields[2])
        except ValueError:
            raise ReportError(f"{path}:{number}: '{fields[2]}' is not a slack") from None
        if (fields[0], fields[1]) in slacks:
            raise ReportError(f"{path}:{number}: {fields[0]} {fields[1]} given twice")
        slacks[fields[0], fields[1]] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def route_violations(path):
    """Violations left by detailed routing, from the flow's 5_2_route.json."""
    try:
        metrics = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"{path}: no count of detailed-route violations")
    return value


def clock_loads(path):
    """Cell pins on clk in the final netlist, as (cell, pin) pairs."""
    text = Path(path).read_text()
    if not re.search(r"\binput\s+clk\s*;", text):
        raise ReportError(f"{path}: no clk input")
    loads = []
    for master, pins in re.findall(r"\b(sky130_\w+)\s+(?:\\\S+ |\S+)\s*\((.*?)\);", text, re.S):
        loads += [(master, pin) for pin in re.findall(r"\.(\w+)\s*\(\s*clk\s*\)", pins)]
    if re.search(r"\bassign\s+\S+\s*=\s*clk\s*;", text):
        loads.append(("assign", "clk"))
    return loads


def main(argv):
    if len(argv) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        slacks = corner_slacks(folder / "reports" / PLACE / "6_corner_slack.rpt")
        violations = route_violations(folder / "logs" / PLACE / "5_2_route.json")
        loads = clock_loads(folder / "results" / PLACE / "6_final.v")
    except (OSError, ReportError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[corner, check]:.4f}")
    print(f"clk_loads = {len(loads)}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")

    # the clock runs in power-down, so a buffer on clk would draw current there
    if loads != [CLOCK_GATE]:
        print(f"error: clk drives {loads}, not the clock gate's {CLOCK_GATE[1]} pin alone", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

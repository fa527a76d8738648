import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from flow.report import PLACE, ReportError, clock_loads, corner_slacks, route_violations, worst

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def flow_folder(tmp_path, slack="corner_slack_fast_hold_worse.rpt", route="route_clean.json",
                netlist="netlist_gate_only.v"):
    """A flow folder laid out as the stock flow writes it, from the case files named."""
    for kind, name, target in (("reports", slack, "6_corner_slack.rpt"), ("logs", route, "5_2_route.json"),
                               ("results", netlist, "6_final.v")):
        if name:
            folder = tmp_path / kind / PLACE
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / name, folder / target)
    return tmp_path


def run_reader(folder):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"), str(folder)],
                          capture_output=True, text=True, cwd="/")


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines())


# KNOWN ANSWERS
def test_slacks_by_corner():
    slacks = corner_slacks(CASES / "corner_slack_fast_hold_worse.rpt")
    assert slacks == {("slow", "setup"): 12.5, ("slow", "hold"): 0.4, ("fast", "setup"): 13.1,
                      ("fast", "hold"): 0.05}


# the worse corner is picked whichever it is and whichever comes first in the report
@pytest.mark.parametrize("name, setup, hold", [
    ("corner_slack_fast_hold_worse.rpt", 12.5, 0.05),
    ("corner_slack_slow_hold_worse.rpt", 9.0, -0.2),
])
def test_worst_of_both_corners(name, setup, hold):
    slacks = corner_slacks(CASES / name)
    assert worst(slacks, "setup") == setup
    assert worst(slacks, "hold") == hold


@pytest.mark.parametrize("name, count", [("route_clean.json", 0), ("route_three.json", 3)])
def test_route_violations(name, count):
    assert route_violations(CASES / name) == count


def test_clock_loads():
    assert clock_loads(CASES / "netlist_gate_only.v") == [("sky130_fd_sc_hd__or2b_1", "A")]
    assert clock_loads(CASES / "netlist_clock_buffer.v") == [("sky130_fd_sc_hd__clkbuf_2", "A")]


def test_reader_prints_figures(tmp_path):
    result = run_reader(flow_folder(tmp_path, slack="corner_slack_slow_hold_worse.rpt", route="route_three.json"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["route_violations"] == "3"
    assert float(values["setup_slack_ns"]) == 9.0
    assert float(values["hold_slack_ns"]) == -0.2
    assert float(values["hold_slack_slow_ns"]) == -0.2
    assert float(values["hold_slack_fast_ns"]) == 0.3
    assert values["clk_loads"] == "1"


# MISSING AND GARBLED INPUTS
@pytest.mark.parametrize("name, message", [
    ("corner_slack_no_fast_hold.rpt", "no slack for fast hold"),
    ("corner_slack_garbled.rpt", "unread line"),
])
def test_bad_slack_report(name, message):
    with pytest.raises(ReportError, match=message):
        corner_slacks(CASES / name)


def test_route_report_without_count():
    with pytest.raises(ReportError, match="no count"):
        route_violations(CASES / "route_no_count.json")


@pytest.mark.parametrize("missing", ["slack", "route", "netlist"])
def test_reader_fails_on_missing_report(tmp_path, missing):
    result = run_reader(flow_folder(tmp_path, **{missing: None}))
    assert result.returncode == 1
    assert "error:" in result.stderr
    assert "route_violations" not in result.stdout


def test_reader_fails_on_garbled_report(tmp_path):
    result = run_reader(flow_folder(tmp_path, slack="corner_slack_garbled.rpt"))
    assert result.returncode == 1
    assert "unread line" in result.stderr


def test_reader_fails_on_buffer_ahead_of_gate(tmp_path):
    result = run_reader(flow_folder(tmp_path, netlist="netlist_clock_buffer.v"))
    assert result.returncode == 1
    assert "not the clock gate's A pin alone" in result.stderr

import math

import numpy as np
import pytest

from tools.spicedata import MeasureError
from tools.swingmeas import largest_terminal_voltage

F0 = 2.44e9
DRAIN_DC = 1.8
DRAIN_PEAK = 0.35


def switch_record(cases, path, drain_peak=DRAIN_PEAK, second_peak=0.1):
    """Two switches: a drain swinging about 1.8 V over a grounded gate, and a smaller one."""
    time = np.linspace(0, 4 / F0, 401)
    drain = DRAIN_DC + drain_peak * np.sin(2 * math.pi * F0 * time)
    gate = np.zeros_like(time)
    other = 0.9 + second_peak * np.cos(2 * math.pi * F0 * time)
    cases.write(path, ["time", "drain", "gate", "other"], zip(time, drain, gate, other))
    return path


# KNOWN ANSWERS
def test_drain_to_gate_peak(cases, tmp_path):
    path = switch_record(cases, tmp_path / "swing.txt")
    volts, when, first, second = largest_terminal_voltage(path, {"xs": ["drain", "gate", "0"]})["xs"]
    assert volts == pytest.approx(DRAIN_DC + DRAIN_PEAK, abs=2e-3)
    assert when * F0 % 1 == pytest.approx(0.25, abs=0.01)
    assert {first, second} in ({"drain", "gate"}, {"drain", "0"})


def test_trough_counts_as_well_as_crest(cases, tmp_path):
    # a drain below its gate: the gate at 1.8 V and the drain swinging about 0.2 V
    time = np.linspace(0, 2 / F0, 201)
    drain = 0.2 + 0.5 * np.sin(2 * math.pi * F0 * time)
    gate = np.full_like(time, 1.8)
    path = tmp_path / "trough.txt"
    cases.write(path, ["time", "drain", "gate"], zip(time, drain, gate))
    volts, when, _, _ = largest_terminal_voltage(path, {"xs": ["drain", "gate"]})["xs"]
    assert volts == pytest.approx(2.1, abs=2e-3)
    assert when * F0 % 1 == pytest.approx(0.75, abs=0.01)


# WORST PAIR IN BOTH ORDERS
@pytest.mark.parametrize("order", [["drain", "gate", "other"], ["other", "gate", "drain"]])
def test_worst_pair_in_either_order(cases, tmp_path, order):
    path = switch_record(cases, tmp_path / "order.txt")
    volts, _, first, second = largest_terminal_voltage(path, {"xs": order})["xs"]
    assert {first, second} == {"drain", "gate"}
    assert volts == pytest.approx(2.15, abs=2e-3)


def test_each_device_alone(cases, tmp_path):
    path = switch_record(cases, tmp_path / "two.txt", second_peak=0.3)
    results = largest_terminal_voltage(path, {"big": ["drain", "gate"], "small": ["other", "0"]})
    assert results["big"][0] == pytest.approx(2.15, abs=2e-3)
    assert results["small"][0] == pytest.approx(1.2, abs=2e-3)


def test_start_leaves_out_the_early_record(cases, tmp_path):
    time = np.linspace(0, 10e-9, 1001)
    drain = np.where(time < 5e-9, 3.0, 1.0)
    path = tmp_path / "start.txt"
    cases.write(path, ["time", "drain"], zip(time, drain))
    assert largest_terminal_voltage(path, {"xs": ["drain", "0"]}, start=6e-9)["xs"][0] == pytest.approx(1.0)


# MISSING OR GARBLED INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        largest_terminal_voltage(tmp_path / "none.txt", {"xs": ["drain", "gate"]})


def test_missing_vector_fails(cases, tmp_path):
    path = switch_record(cases, tmp_path / "swing.txt")
    with pytest.raises(MeasureError, match="no vector 'source'"):
        largest_terminal_voltage(path, {"xs": ["drain", "source"]})


def test_garbled_file_fails(cases, tmp_path, garble):
    path, message = garble(switch_record(cases, tmp_path / "swing.txt"))
    with pytest.raises(MeasureError, match=message):
        largest_terminal_voltage(path, {"xs": ["drain", "gate"]})


def test_ac_record_fails(cases, tmp_path):
    path = tmp_path / "ac.txt"
    cases.write(path, ["frequency", "drain"], [(1e9, 1.0), (2e9, 1.1), (3e9, 1.2)])
    with pytest.raises(MeasureError, match="scale is 'frequency'"):
        largest_terminal_voltage(path, {"xs": ["drain", "0"]})

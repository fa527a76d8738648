import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from tools.biasmeas import (impedance_file, loop_gain, phase_margin, read_loop, rising_edge, settle_file, settle_time,
                            value_at, worst)
from tools.spicedata import MeasureError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
LOOP = (CASES / "generated_loop_voltage.txt", CASES / "generated_loop_current.txt")
LOW_LOOP = (CASES / "generated_loop_low_voltage.txt", CASES / "generated_loop_low_current.txt")


@pytest.fixture(scope="module")
def bias_cases():
    spec = importlib.util.spec_from_file_location("make_bias_cases", CASES / "make_bias_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def exact_margin(bias_cases, gm):
    """Unity-gain frequency and phase margin of the two-pole case, by bisection on the formula."""
    low, high = 1e4, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(bias_cases.loop_gain(middle, gm)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(np.angle(bias_cases.loop_gain(low, gm)))


# LOOP GAIN: KNOWN ANSWERS
def test_loop_gain_matches_the_model(bias_cases):
    freq, gain = read_loop(*LOOP)
    # up to 1 GHz, where the file's nine digits still hold the loop gain to 1e-5
    for index in (0, 80, 160, 200):
        assert gain[index] == pytest.approx(bias_cases.loop_gain(freq[index]), rel=1e-5)


def test_dc_loop_gain(bias_cases):
    freq, gain = read_loop(*LOOP)
    expected = bias_cases.LOOP_GM / (bias_cases.LOOP_G_IN + bias_cases.LOOP_G_OUT)
    assert phase_margin(freq, gain)[2] == pytest.approx(expected, rel=1e-3)


def test_phase_margin_and_crossing(bias_cases):
    freq, gain = read_loop(*LOOP)
    margin, at, _ = phase_margin(freq, gain)
    exact_at, exact = exact_margin(bias_cases, bias_cases.LOOP_GM)
    assert margin == pytest.approx(exact, abs=0.3)
    assert at == pytest.approx(exact_at, rel=0.01)


def test_double_gain_moves_the_margin(bias_cases):
    # twice the transconductance gives a visibly smaller margin, so a factor of 2 is caught
    freq = bias_cases.LOOP_SWEEP
    gain = np.array([bias_cases.loop_gain(each, 2 * bias_cases.LOOP_GM) for each in freq])
    margin, _, _ = phase_margin(freq, gain)
    assert margin == pytest.approx(exact_margin(bias_cases, 2 * bias_cases.LOOP_GM)[1], abs=0.3)
    assert margin < exact_margin(bias_cases, bias_cases.LOOP_GM)[1] - 5


def test_loop_below_unity_has_no_crossing(bias_cases):
    freq, gain = read_loop(*LOW_LOOP)
    margin, at, dc = phase_margin(freq, gain)
    assert margin is None and at is None
    assert dc == pytest.approx(bias_cases.LOW_GM / (bias_cases.LOOP_G_IN + bias_cases.LOOP_G_OUT), rel=1e-3)


def test_positive_feedback_fails(bias_cases):
    freq, gain = read_loop(*LOOP)
    with pytest.raises(MeasureError, match="not one of negative feedback"):
        phase_margin(freq, -gain)


def test_swapped_runs_fail():
    # the current run's vector is named ip, so files given in the wrong order cannot be read as a loop
    with pytest.raises(MeasureError, match="no vector 'vx'"):
        read_loop(LOOP[1], LOOP[0])


@pytest.mark.parametrize("phases, expected, where", (((-20, -120), 60, 10 ** 7.5), ((-80, -30), 100, 10 ** 5.5)))
def test_least_of_two_crossings_either_order(phases, expected, where):
    # unity crossings downward at 10^5.5 and 10^7.5 Hz, with the worse margin at either one
    freq = np.logspace(5, 8, 301)
    magnitude = 10 ** (0.3 * np.cos(np.pi * np.log10(freq / 1e5)))
    phase = np.where(freq < 10 ** 6.5, phases[0], phases[1])
    margin, at, _ = phase_margin(freq, magnitude * np.exp(1j * np.radians(phase)))
    assert margin == pytest.approx(expected, abs=1e-6)
    assert at == pytest.approx(where, rel=1e-3)


def test_loop_gain_rejects_degenerate_runs():
    with pytest.raises(MeasureError, match="not in a loop"):
        loop_gain(np.array([0.5, 1.0]), np.array([0.1, 0.1]))
    with pytest.raises(MeasureError, match="equal length"):
        loop_gain(np.array([0.5, 0.4]), np.array([0.1]))


# LOOP GAIN: BAD INPUTS
def test_garbled_loop_files_fail(garble):
    path, message = garble(LOOP[0])
    with pytest.raises(MeasureError, match=message):
        read_loop(path, LOOP[1])


def test_missing_loop_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read the file"):
        read_loop(tmp_path / "absent.txt", LOOP[1])


def test_real_vector_fails(tmp_path, bias_cases):
    path = tmp_path / "real.txt"
    path.write_text(" frequency vx\n" + "".join(f" {freq:.8e} 0.5\n" for freq in bias_cases.LOOP_SWEEP))
    with pytest.raises(MeasureError, match="is real, a complex AC vector is needed"):
        read_loop(path, LOOP[1])


def test_different_sweeps_fail(tmp_path):
    lines = LOOP[1].read_text().splitlines(keepends=True)
    path = tmp_path / "short.txt"
    path.write_text("".join(lines[:-1]))
    with pytest.raises(MeasureError, match="different frequency sweeps"):
        read_loop(LOOP[0], path)


def test_gain_still_high_at_sweep_end_fails(bias_cases):
    freq = bias_cases.LOOP_SWEEP[:100]
    gain = np.array([bias_cases.loop_gain(each) for each in freq])
    with pytest.raises(MeasureError, match="still .* at the sweep end"):
        phase_margin(freq, gain)


# IMPEDANCE
@pytest.mark.parametrize("at", (1e6, 10e6, 50e6))
def test_impedance_of_rc(bias_cases, at):
    expected = bias_cases.Z_R / math.hypot(1, 2 * math.pi * at * bias_cases.Z_R * bias_cases.Z_C)
    assert impedance_file(CASES / "generated_impedance.txt", "zv", [at])[at] == pytest.approx(expected, rel=1e-6)


def test_impedance_between_points(bias_cases):
    expected = bias_cases.Z_R / math.hypot(1, 2 * math.pi * 10.5e6 * bias_cases.Z_R * bias_cases.Z_C)
    assert impedance_file(CASES / "generated_impedance.txt", "zv", [10.5e6])[10.5e6] == pytest.approx(expected,
                                                                                                       rel=2e-3)


def test_impedance_outside_sweep_fails():
    with pytest.raises(MeasureError, match="outside the sweep"):
        impedance_file(CASES / "generated_impedance.txt", "zv", [100e6])


def test_impedance_garbled_fails(garble):
    path, message = garble(CASES / "generated_impedance.txt")
    with pytest.raises(MeasureError, match=message):
        impedance_file(path, "zv", [10e6])


def test_value_at_falling_sweep_fails():
    with pytest.raises(MeasureError, match="rise"):
        value_at(np.array([2e6, 1e6]), np.array([1.0, 2.0]), 1.5e6)


# SETTLING
@pytest.mark.parametrize("name", ("rising", "falling"))
def test_settle_time_either_side(bias_cases, name):
    band = 1e-3
    result, settled = settle_file(CASES / f"generated_settle_{name}.txt", "vnode", bias_cases.SETTLE_START, band,
                                  40e-9)
    expected = (bias_cases.SETTLE_BEGIN - bias_cases.SETTLE_START
                + bias_cases.SETTLE_TAU * math.log(bias_cases.SETTLE_STEP / band))
    assert result == pytest.approx(expected, abs=0.3e-9)
    assert settled == pytest.approx(bias_cases.SETTLE_FINAL, abs=1e-6)


def test_settle_band_scales_time(bias_cases):
    # a band twice as wide ends tau ln 2 earlier
    path = CASES / "generated_settle_rising.txt"
    narrow, _ = settle_file(path, "vnode", bias_cases.SETTLE_START, 1e-3, 40e-9)
    wide, _ = settle_file(path, "vnode", bias_cases.SETTLE_START, 2e-3, 40e-9)
    assert narrow - wide == pytest.approx(bias_cases.SETTLE_TAU * math.log(2), abs=0.3e-9)


def test_late_excursion_counts(bias_cases):
    _, time, data = read_wrdata(CASES / "generated_settle_rising.txt")
    values = data["vnode"].copy()
    values[(time > 200e-9) & (time < 210e-9)] += 5e-3
    result, _ = settle_time(time, values, bias_cases.SETTLE_START, 1e-3, 40e-9)
    assert result == pytest.approx(210e-9 - bias_cases.SETTLE_START, abs=0.6e-9)


def test_excursion_after_until_does_not_count(bias_cases):
    _, time, data = read_wrdata(CASES / "generated_settle_rising.txt")
    values = data["vnode"].copy()
    values[(time > 200e-9) & (time < 210e-9)] += 5e-3
    result, _ = settle_time(time, values, bias_cases.SETTLE_START, 1e-3, 40e-9, until=150e-9)
    expected = (bias_cases.SETTLE_BEGIN - bias_cases.SETTLE_START
                + bias_cases.SETTLE_TAU * math.log(bias_cases.SETTLE_STEP / 1e-3))
    assert result == pytest.approx(expected, abs=0.3e-9)


def test_outside_band_at_until_is_none(bias_cases):
    # at 50 ns the rising case is still 40 mV e^(-20/15), about 10 mV, below its level
    result, settled = settle_file(CASES / "generated_settle_rising.txt", "vnode", bias_cases.SETTLE_START, 1e-3,
                                  40e-9, until=50e-9)
    assert result is None
    assert settled == pytest.approx(bias_cases.SETTLE_FINAL, abs=1e-6)


def test_until_outside_record_fails(bias_cases):
    with pytest.raises(MeasureError, match="until"):
        settle_file(CASES / "generated_settle_rising.txt", "vnode", bias_cases.SETTLE_START, 1e-3, 40e-9,
                    until=10e-9)


def test_rising_edge():
    time = np.linspace(0, 10e-9, 101)
    values = np.where(time > 4.05e-9, 1.8, 0.0)
    values[(time > 1e-9) & (time < 2e-9)] = 1.8
    assert rising_edge(time, values, 0.9, 3e-9) == pytest.approx(4.05e-9, abs=0.1e-9)
    with pytest.raises(MeasureError, match="never rises"):
        rising_edge(time, values, 0.9, 5e-9)


def test_settled_from_start_is_zero():
    time = np.linspace(0, 100e-9, 201)
    assert settle_time(time, np.full(time.size, 0.5), 10e-9, 1e-3, 20e-9) == (0.0, pytest.approx(0.5))


def test_unsettled_record_fails(bias_cases):
    _, time, data = read_wrdata(CASES / "generated_settle_rising.txt")
    values = data["vnode"] + np.where(time > 370e-9, 0.01, 0)
    with pytest.raises(MeasureError, match="settled window|record end"):
        settle_time(time, values, bias_cases.SETTLE_START, 1e-3, 40e-9)


def test_settle_garbled_fails(garble):
    path, message = garble(CASES / "generated_settle_falling.txt")
    with pytest.raises(MeasureError, match=message):
        settle_file(path, "vnode", 20e-9, 1e-3, 40e-9)


def test_settle_missing_vector_fails():
    with pytest.raises(MeasureError, match="no vector 'vb'"):
        settle_file(CASES / "generated_settle_rising.txt", "vb", 20e-9, 1e-3, 40e-9)


# WORST OF SEVERAL
def test_worst_either_order():
    assert worst({"settled": 70.0, "fast": 55.0}, larger_is_worse=False) == ("fast", 55.0)
    assert worst({"fast": 55.0, "settled": 70.0}, larger_is_worse=False) == ("fast", 55.0)
    assert worst({"a": 120.0, "b": 140.0}) == ("b", 140.0)
    assert worst({"b": 140.0, "a": 120.0}) == ("b", 140.0)


def test_worst_rejects_missing_value():
    with pytest.raises(MeasureError, match="not a finite number"):
        worst({"a": None, "b": 1.0})
    with pytest.raises(MeasureError, match="no figure"):
        worst({})

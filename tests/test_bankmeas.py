import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from tools.bankmeas import admittance_at, capacitance, measure, quality, step_and_dnl
from tools.spicedata import MeasureError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
ORDERS = ("ascending", "descending")


@pytest.fixture(scope="module")
def bank():
    spec = importlib.util.spec_from_file_location("make_bank_cases", CASES / "make_bank_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def expected_dnl(offset):
    step = (15 + offset) / 15
    return abs(1 + offset - step) / step


# KNOWN BANK
@pytest.mark.parametrize("order", ORDERS)
def test_capacitance_of_each_code(bank, order):
    result = measure(CASES / f"generated_bank_{order}.txt")
    for code, value in enumerate(result["capacitances"]):
        assert value == pytest.approx(bank.bank_capacitance(code, bank.BANK_HIGH), abs=0.01e-15)


@pytest.mark.parametrize("order", ORDERS)
def test_step_dnl_and_q(bank, order):
    result = measure(CASES / f"generated_bank_{order}.txt")
    assert result["step"] == pytest.approx(bank.BANK_STEP * (15 + bank.BANK_HIGH) / 15, abs=0.01e-15)
    assert result["dnl"] == pytest.approx(expected_dnl(bank.BANK_HIGH), abs=1e-4)
    assert result["worst"] == 7
    assert result["q_top"] == pytest.approx(bank.BANK_Q, rel=1e-4)


def test_factor_of_two_pi_is_caught(bank):
    # a reading of Im(Y) / f instead of Im(Y) / w would be 2 pi too large
    _, freq, data = read_wrdata(CASES / "generated_bank_ascending.txt")
    value = capacitance(admittance_at(freq, data["y0"], bank.BANK_F0), bank.BANK_F0)
    assert value == pytest.approx(bank.BANK_C0, rel=1e-5)
    assert abs(value * 2 - bank.BANK_C0) > 0.5 * bank.BANK_C0


def test_reading_at_the_wrong_frequency_is_caught(bank):
    _, freq, data = read_wrdata(CASES / "generated_bank_ascending.txt")
    value = capacitance(admittance_at(freq, data["y0"], 2.40e9), bank.BANK_F0)
    assert abs(value - bank.BANK_C0) > 10e-15


def test_skipped_code_is_caught(bank):
    result = measure(CASES / "generated_bank_skipped.txt")
    assert result["capacitances"][8] < result["capacitances"][7]
    assert result["dnl"] == pytest.approx(expected_dnl(bank.BANK_LOW), abs=1e-4)
    assert result["dnl"] > 0.5
    assert result["worst"] == 7


# WORST STEP IN BOTH ORDERS
@pytest.mark.parametrize("low, high", [(0.3, 0.1), (0.1, 0.3)])
def test_worst_step_is_the_largest(low, high):
    steps = np.ones(15)
    steps[2] += low
    steps[12] -= high
    values = np.concatenate([[0.0], np.cumsum(steps)])
    step, dnl, worst = step_and_dnl(values)
    mean = values[-1] / 15
    assert step == pytest.approx(mean)
    if low > high:
        assert worst == 2
        assert dnl == pytest.approx(abs(1 + low - mean) / mean)
    else:
        assert worst == 12
        assert dnl == pytest.approx(abs(1 - high - mean) / mean)


# WRONG SIGN AND LOSS
def test_swapped_sign_fails():
    values = -np.arange(16) * 30e-15
    with pytest.raises(MeasureError, match="does not rise"):
        step_and_dnl(values)
    with pytest.raises(MeasureError, match="not positive"):
        quality(complex(-1e-4, 1e-2))
    with pytest.raises(MeasureError, match="not capacitive"):
        quality(complex(1e-4, -1e-2))


def test_wrong_count_fails():
    with pytest.raises(MeasureError, match="15 capacitances"):
        step_and_dnl(np.arange(15) * 30e-15)


def test_real_admittance_fails():
    with pytest.raises(MeasureError, match="complex"):
        admittance_at([2.4e9, 2.5e9], np.array([1e-3, 1e-3]), 2.44e9)


def test_outside_sweep_fails():
    _, freq, data = read_wrdata(CASES / "generated_bank_ascending.txt")
    with pytest.raises(MeasureError, match="outside the sweep"):
        admittance_at(freq, data["y0"], 2.5e9)


# MISSING OR GARBLED INPUT
def test_missing_file_fails(run_tool, tmp_path):
    result = run_tool("bankmeas.py", tmp_path / "absent.txt")
    assert result.returncode == 2
    assert "cannot read the file" in result.stderr
    assert "step_ff" not in result.stdout


def test_missing_code_fails(run_tool, tmp_path):
    lines = (CASES / "generated_bank_ascending.txt").read_text().splitlines()
    trimmed = [" ".join(line.split()[:-2]) for line in lines]
    path = tmp_path / "no_y15.txt"
    path.write_text("\n".join(trimmed) + "\n")
    result = run_tool("bankmeas.py", path)
    assert result.returncode == 2
    assert "no vector 'y15'" in result.stderr


def test_garbled_file_fails(run_tool, garble):
    path, message = garble(CASES / "generated_bank_ascending.txt")
    result = run_tool("bankmeas.py", path)
    assert result.returncode == 2
    assert "step_ff" not in result.stdout
    assert re.search(message, result.stderr)


def test_script_prints_figures(run_tool, bank):
    result = run_tool("bankmeas.py", CASES / "generated_bank_descending.txt")
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["step_ff"]) == pytest.approx(bank.BANK_STEP * 1e15 * (15 + bank.BANK_HIGH) / 15, abs=0.002)
    assert float(figures["dnl_lsb"]) == pytest.approx(expected_dnl(bank.BANK_HIGH), abs=0.001)
    assert float(figures["q_top"]) == pytest.approx(bank.BANK_Q, abs=0.1)

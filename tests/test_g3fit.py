from pathlib import Path

import numpy as np
import pytest

from tools.g3fit import at, falling_crossing, taylor_coefficients
from tools.spicedata import MeasureError

VOLTAGE = np.arange(0.2, 1.1, 0.001)


# KNOWN ANSWERS

def test_cubic_gives_its_coefficient():
    _, _, g3 = taylor_coefficients(VOLTAGE, 2e-3 * VOLTAGE ** 3)
    assert np.nanmax(np.abs(g3 / 2e-3 - 1)) < 1e-6


def test_quartic_gives_a_rising_g3():
    # I = v^4 has gm = 4 v^3, g2 = 6 v^2 and g3 = 4 v
    gm, g2, g3 = taylor_coefficients(VOLTAGE, VOLTAGE ** 4)
    assert at(VOLTAGE, gm, 0.5) == pytest.approx(0.5, rel=1e-4)
    assert at(VOLTAGE, g2, 0.5) == pytest.approx(1.5, rel=1e-4)
    assert at(VOLTAGE, g3, 0.5) == pytest.approx(2.0, rel=1e-4)
    assert at(VOLTAGE, g3, 0.8) == pytest.approx(3.2, rel=1e-4)


def test_sign_of_a_falling_cubic_term():
    _, _, g3 = taylor_coefficients(VOLTAGE, -1e-3 * VOLTAGE ** 3 + 1e-3 * VOLTAGE)
    assert at(VOLTAGE, g3, 0.6) == pytest.approx(-1e-3, rel=1e-5)


def test_null_of_g3_in_both_directions():
    # g3 of v^4 - v^5 is 4 v - 10 v^2, zero at 0.4 V
    current = VOLTAGE ** 4 - VOLTAGE ** 5
    _, _, g3 = taylor_coefficients(VOLTAGE, current)
    peak = int(np.nanargmax(g3))
    assert falling_crossing(VOLTAGE[peak:], g3[peak:], 0) == pytest.approx(0.4, abs=1e-3)
    with pytest.raises(MeasureError):
        falling_crossing(VOLTAGE, -g3, -10)


# BAD INPUT

def test_falling_sweep_fails():
    with pytest.raises(MeasureError):
        taylor_coefficients(VOLTAGE[::-1], VOLTAGE ** 3)


def test_sweep_shorter_than_the_window_fails():
    short = np.arange(0.5, 0.52, 0.001)
    with pytest.raises(MeasureError):
        taylor_coefficients(short, short ** 3)


def test_point_outside_the_fit_fails():
    _, _, g3 = taylor_coefficients(VOLTAGE, VOLTAGE ** 3)
    with pytest.raises(MeasureError):
        at(VOLTAGE, g3, 0.21)


def test_missing_and_garbled_sweeps_fail(tmp_path):
    import subprocess
    import sys
    script = Path(__file__).resolve().parent.parent / "tools" / "g3fit.py"
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("v-sweep imain\n0.1 x\n0.2 y\n0.3 z\n")
    for path in (tmp_path / "missing.txt", garbled):
        result = subprocess.run([sys.executable, str(script), str(path)], capture_output=True, text=True)
        assert result.returncode != 0
        assert "error" in result.stderr

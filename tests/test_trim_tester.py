import math
import re
import shutil
from pathlib import Path

import pytest

from tools.modelfit import run_model

ROOT = Path(__file__).resolve().parent.parent
F0 = 2.44e9
C_UNIT = 32e-15


def defaults():
    """Default parameters of the model, read from its source."""
    source = (ROOT / "model" / "nemwakelna_model.sv").read_text()
    return {name: float(value) for name, value in re.findall(r"parameter real (\w+)\s*=\s*([-+.e\d]+)", source)}


def reference_gain(p, code, f):
    """The model's equations written out again, for a known answer."""
    w = 2 * math.pi * f
    detuning = f / p["F_IN"] - p["F_IN"] / f
    gm = p["GM0"] * (p["F_IN"] / f) / math.sqrt(1 + (p["Q_IN"] * detuning) ** 2)
    bits = [(code >> bit) & 1 for bit in range(4)]
    capacitance = p["C_FIXED"] + sum(bit * p[f"C_BIT{index}"] for index, bit in enumerate(bits)) \
        + p["C_MIXER"] + p["C_NODE"]
    loss = p["G_FIXED"] + sum(bit * p[f"G_BIT{index}"] for index, bit in enumerate(bits))
    coil = 1 / complex(p["COIL_R"], w * p["COIL_L"])
    admittance = coil + loss + p["G_NODE"] + 1j * w * capacitance
    tau = 2 * capacitance / (coil.real + loss + p["G_NODE"])
    noise = p["CORE_NOISE_FACTOR"] + p["TEMP_K"] * (coil.real + loss) / (2 * 290 * 100 * gm ** 2)
    return 2 * gm / abs(admittance), tau, noise


@pytest.fixture(scope="module")
def icarus():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on the PATH"


def run(tmp_path, parameters=None, **settings):
    return run_model(tmp_path, parameters or {}, settings, complete=False)


# MODEL
def test_model_follows_its_equations(icarus, tmp_path):
    report = run(tmp_path)
    values = defaults()
    for code in range(16):
        gain, _, _ = reference_gain(values, code, F0)
        assert report["gain"][code] == pytest.approx(20 * math.log10(gain), abs=1e-3)
    pick = report["nf"]["code"]
    _, tau, noise = reference_gain(values, pick, F0)
    assert report["nf"]["nf_db"] == pytest.approx(10 * math.log10(noise), abs=1e-3)
    for case in ("early", "late"):
        wake = report["wake"][case]
        assert wake["wake_ns"] - wake["release_ns"] == pytest.approx(2.2187 * tau * 1e9, abs=1e-3)


def test_release_comes_from_the_sequencer(icarus, tmp_path):
    wake = run(tmp_path)["wake"]
    # en 1 ns before a rising edge releases after four edges, 1 ns after it after five
    assert wake["early"]["release_ns"] == pytest.approx(4 * 31.25 + 1, abs=0.01)
    assert wake["late"]["release_ns"] == pytest.approx(5 * 31.25 - 1, abs=0.01)


def test_model_peak_follows_the_code(icarus, tmp_path):
    report = run(tmp_path)
    peaks = [report["peak"][code] for code in range(16)]
    assert all(high > low for high, low in zip(peaks, peaks[1:]))
    values = defaults()
    code = report["best"]
    grid = [2.0e9 + step * 0.1e6 for step in range(9001)]
    expected = max(grid, key=lambda f: reference_gain(values, code, f)[0])
    assert peaks[code] == pytest.approx(expected, abs=0.2e6)


# TRIM PROGRAM
def test_normal_part_gets_the_highest_gain_code(icarus, tmp_path):
    report = run(tmp_path)
    tester = report["tester"]
    assert tester["pass"] and tester["fault"] == "none"
    assert tester["code"] == report["best"] == max(range(16), key=lambda code: report["gain"][code])
    assert tester["spread_mv"] > 1


@pytest.mark.parametrize("units", [-3, 4])
def test_pick_moves_with_the_fixed_capacitance(icarus, tmp_path, units):
    for name in ("normal", "shifted"):
        (tmp_path / name).mkdir()
    normal = run(tmp_path / "normal")
    shifted = run(tmp_path / "shifted", {"C_FIXED": defaults()["C_FIXED"] + units * C_UNIT})
    assert shifted["tester"]["pass"]
    assert shifted["tester"]["code"] == shifted["best"]
    assert abs(shifted["tester"]["code"] - (normal["tester"]["code"] - units)) <= 1


def test_tester_follows_the_detector_not_the_gain(icarus, tmp_path):
    report = run(tmp_path, {"DET_SLOPE": -0.24})
    assert report["tester"]["pass"]
    assert report["tester"]["code"] == min(range(16), key=lambda code: report["gain"][code])


def test_part_without_reference_current_fails(icarus, tmp_path):
    report = run(tmp_path, IREF=0.0)
    assert not report["tester"]["pass"]
    assert report["tester"]["fault"] == "vb_low"


def test_part_with_flat_detector_fails(icarus, tmp_path):
    report = run(tmp_path, {"DET_SLOPE": 0.0})
    assert not report["tester"]["pass"]
    assert report["tester"]["fault"] == "flat_detector"
    assert report["tester"]["spread_mv"] == 0


def test_part_with_high_vb_fails(icarus, tmp_path):
    report = run(tmp_path, {"VB_NOMINAL": 1.2})
    assert not report["tester"]["pass"]
    assert report["tester"]["fault"] == "vb_high"

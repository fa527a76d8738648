import math
from pathlib import Path

import numpy as np
import pytest

from tools.acmeas import gain_db_at, noise_figure_db, peak, pick_code, s11_db_at
from tools.spicedata import MeasureError, read_sweep, read_wrdata, vector

CASES = Path(__file__).resolve().parent / "cases"
ORDERS = ("ascending", "descending")


def resonance_db(cases, freq):
    detuning = freq / cases.RESONANCE_FP - cases.RESONANCE_FP / freq
    return 20 * math.log10(cases.RESONANCE_A / math.sqrt(1 + (cases.RESONANCE_Q * detuning) ** 2))


def load(order):
    _, freq, data = read_wrdata(CASES / f"generated_resonance_{order}.txt")
    return freq, vector(data, "h")


# RESONANCE
@pytest.mark.parametrize("order", ORDERS)
def test_reader_sorts_and_pairs_complex(cases, order):
    scale_name, freq, data = read_wrdata(CASES / f"generated_resonance_{order}.txt")
    assert scale_name == "frequency"
    assert np.all(np.diff(freq) > 0)
    assert np.iscomplexobj(data["h"])
    index = len(freq) // 2
    detuning = freq[index] / cases.RESONANCE_FP - cases.RESONANCE_FP / freq[index]
    expected = cases.RESONANCE_A / complex(1, cases.RESONANCE_Q * detuning)
    assert abs(data["h"][index] - expected) < 1e-6


@pytest.mark.parametrize("order", ORDERS)
def test_peak_at_resonance(cases, order):
    peak_freq, peak_db = peak(*load(order))
    assert abs(peak_freq - cases.RESONANCE_FP) < 0.5e6
    assert peak_db == pytest.approx(20 * math.log10(cases.RESONANCE_A), abs=0.05)


@pytest.mark.parametrize("order", ORDERS)
def test_gain_at_2g44(cases, order):
    freq, h = load(order)
    assert gain_db_at(freq, h, 2.44e9) == pytest.approx(resonance_db(cases, 2.44e9), abs=0.05)


def test_factor_of_two_is_caught(cases):
    freq, h = load("ascending")
    expected = resonance_db(cases, 2.44e9)
    assert abs(gain_db_at(freq, 2 * h, 2.44e9) - expected) > 6
    assert abs(gain_db_at(freq, h / 2, 2.44e9) - expected) > 6


def test_swapped_detuning_is_caught(cases):
    # the same response on a mirrored frequency axis puts the detuning the other way round
    freq, h = load("ascending")
    mirrored = freq[0] + freq[-1] - freq
    peak_freq, _ = peak(mirrored, h)
    assert abs(peak_freq - cases.RESONANCE_FP) > 0.5e6
    assert abs(gain_db_at(mirrored, h, 2.44e9) - resonance_db(cases, 2.44e9)) > 0.05


def test_peak_at_sweep_end_fails(cases):
    freq, h = load("ascending")
    above = freq > 2.5e9
    below = freq < 2.3e9
    with pytest.raises(MeasureError, match="not inside the sweep"):
        peak(freq[above], h[above])
    with pytest.raises(MeasureError, match="not inside the sweep"):
        peak(freq[below], h[below])


def test_gain_outside_sweep_fails():
    freq, h = load("ascending")
    with pytest.raises(MeasureError, match="outside the sweep"):
        gain_db_at(freq, h, 3.0e9)
    with pytest.raises(MeasureError, match="outside the sweep"):
        gain_db_at(freq, h, 1.9e9)


# CODE PICK
def test_pick_code_unequal_both_orders():
    gains = {code: 11.0 - 0.4 * abs(code - 9) for code in range(16)}
    assert pick_code(gains) == 9
    assert pick_code(dict(reversed(list(gains.items())))) == 9
    mirrored = {code: gains[15 - code] for code in range(16)}
    assert pick_code(mirrored) == 6
    assert pick_code(dict(reversed(list(mirrored.items())))) == 6


def test_pick_code_tie_goes_low():
    gains = {code: 10.0 for code in range(16)}
    gains[5] = gains[11] = 12.5
    assert pick_code(gains) == 5
    assert pick_code(dict(reversed(list(gains.items())))) == 5


def test_pick_code_bad_input_fails():
    gains = {code: 10.0 + code for code in range(16)}
    with pytest.raises(MeasureError, match="no gain for code 7"):
        pick_code({code: gain for code, gain in gains.items() if code != 7})
    with pytest.raises(MeasureError, match="NaN"):
        pick_code({**gains, 3: math.nan})
    with pytest.raises(MeasureError, match="unknown code 16"):
        pick_code({**gains, 16: 30.0})


# READER
READER_CASES = {
    "empty": ("", "empty file"),
    "no_header": (" 1e9 1 0\n 2e9 1 0\n 3e9 1 0\n", "no header"),
    "nan": (" frequency h\n 1e9 1\n 2e9 nan\n 3e9 1\n", "line 3 holds NaN or inf"),
    "inf": (" frequency h\n 1e9 1\n 2e9 1\n 3e9 -inf\n", "line 4 holds NaN or inf"),
    "duplicate": (" frequency h\n 1e9 1\n 2e9 1\n 1e9 2\n", "frequency value 1e\\+09 appears twice"),
    "two_rows": (" frequency h\n 1e9 1\n 2e9 1\n", "2 data rows"),
    "columns": (" frequency h h\n 1e9 1 0\n 2e9 1\n 3e9 1 0\n", "line 3 has 2 fields, the header has 3"),
    "text": (" frequency h\n 1e9 1\n 2e9 one\n 3e9 1\n", "line 3 has a non-numeric field"),
}


@pytest.mark.parametrize("name", sorted(READER_CASES))
def test_reader_rejects(tmp_path, name):
    text, message = READER_CASES[name]
    path = tmp_path / f"{name}.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message) as failure:
        read_wrdata(path)
    assert str(path) in str(failure.value)


def test_reader_missing_file_and_vector(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")
    _, _, data = read_wrdata(CASES / "generated_resonance_ascending.txt")
    with pytest.raises(MeasureError, match="no vector 'v\\(out\\)'"):
        vector(data, "v(out)")


def test_sweep_reader_checks_its_scale():
    freq, data = read_sweep(CASES / "generated_resonance_descending.txt")
    assert np.all(np.diff(freq) > 0)
    assert np.iscomplexobj(vector(data, "h"))
    with pytest.raises(MeasureError, match="scale is 'frequency', 'time' is needed"):
        read_sweep(CASES / "generated_resonance_ascending.txt", "time")
    time, _ = read_sweep(CASES / "generated_wake.txt", "time")
    assert np.all(np.diff(time) > 0)
    with pytest.raises(MeasureError, match="'frequency' is needed"):
        read_sweep(CASES / "generated_wake.txt")


# COMMAND LINE
def test_cli_prints_figures(cases, run_tool):
    done = run_tool("acmeas.py", CASES / "generated_resonance_descending.txt", "--vector", "h")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["gain_db"]) == pytest.approx(resonance_db(cases, 2.44e9), abs=0.05)
    assert float(figures["peak_ghz"]) == pytest.approx(cases.RESONANCE_FP / 1e9, abs=0.5e-3)


def test_garbled_file_fails(garble, run_tool):
    path, message = garble(CASES / "generated_resonance_ascending.txt")
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)
    done = run_tool("acmeas.py", path, "--vector", "h")
    assert done.returncode == 2
    assert done.stderr.startswith("error: ") and str(path) in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("args, message", [
    (("absent.txt", "--vector", "h"), "cannot read"),
    ((CASES / "generated_resonance_ascending.txt", "--vector", "g"), "no vector 'g'"),
    ((CASES / "generated_resonance_ascending.txt", "--vector", "h", "--f0", "3.1e9"), "outside the sweep"),
    ((CASES / "generated_wake.txt", "--vector", "vod"), "scale is 'time'"),
])
def test_cli_errors(run_tool, args, message):
    done = run_tool("acmeas.py", *args)
    assert done.returncode == 2
    assert done.stderr.startswith("error: ") and message in done.stderr


# REFLECTION AND NOISE FIGURE
def port_voltage(freq, zin):
    return zin / (zin + 100.0) * np.ones_like(freq)


@pytest.mark.parametrize("order", ORDERS)
def test_s11_known_load(order):
    freq = np.linspace(2.0e9, 2.9e9, 10)
    if order == "descending":
        freq = freq[::-1]
    # 300 ohm on a 100 ohm port reflects one half
    assert s11_db_at(freq, port_voltage(freq, 300.0), 2.44e9) == pytest.approx(-6.021, abs=1e-3)
    # 100 + 50j ohm reflects |50j / (200 + 50j)|
    expected = 20 * math.log10(abs(50j / (200 + 50j)))
    assert s11_db_at(freq, port_voltage(freq, 100 + 50j), 2.44e9) == pytest.approx(expected, abs=1e-3)


def test_s11_catches_factor_and_sign():
    freq = np.linspace(2.0e9, 2.9e9, 10)
    vin = port_voltage(freq, 300.0)
    assert abs(s11_db_at(freq, 2 * vin, 2.44e9) - (-6.021)) > 3
    assert abs(s11_db_at(freq, -vin, 2.44e9) - (-6.021)) > 3


def test_s11_bad_input_fails():
    freq = np.linspace(2.0e9, 2.9e9, 10)
    with pytest.raises(MeasureError, match="outside the sweep"):
        s11_db_at(freq, port_voltage(freq, 300.0), 3e9)
    with pytest.raises(MeasureError, match="NaN or inf"):
        s11_db_at(freq, np.full(10, np.nan), 2.44e9)
    with pytest.raises(MeasureError, match="equal length"):
        s11_db_at(freq, np.ones(9), 2.44e9)


def test_noise_figure_known_answers():
    source = math.sqrt(4 * 1.380649e-23 * 290 * 100)
    assert noise_figure_db(source) == pytest.approx(0, abs=1e-9)
    assert noise_figure_db(math.sqrt(2) * source) == pytest.approx(3.0103, abs=1e-4)
    assert noise_figure_db(2 * source) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("value", [0.0, -1e-9, float("nan"), float("inf")])
def test_noise_figure_bad_input_fails(value):
    with pytest.raises(MeasureError, match="finite and positive"):
        noise_figure_db(value)

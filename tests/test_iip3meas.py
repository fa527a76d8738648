import importlib.util
import math
import os
from pathlib import Path

import pytest

from tools.iip3meas import added_im3_dbc, available_dbm, common_period, measure_iip3, measure_two_levels
from tools.spicedata import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
TWO_TONE = CASES / "generated_two_tone.txt"
LOW = CASES / "generated_two_level_low.txt"
HIGH = CASES / "generated_two_level_high.txt"
HIGH_SLOPE2 = CASES / "generated_two_level_high_slope2.txt"


@pytest.fixture(scope="module")
def levels():
    spec = importlib.util.spec_from_file_location("make_two_level_cases", CASES / "make_two_level_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def dbc(im3, tone):
    return 20 * math.log10(im3 / tone)


# KNOWN ANSWERS
def test_common_period():
    assert common_period((2.435e9, 2.445e9, 2.425e9, 2.455e9)) == pytest.approx(200e-9, rel=1e-12)
    assert common_period((2.40e9, 2.50e9, 2.30e9, 2.60e9)) == pytest.approx(10e-9, rel=1e-12)


def test_available_power():
    # 1 V EMF on 100 ohm gives 1/800 W, 0.97 dBm
    assert available_dbm(1.0) == pytest.approx(10 * math.log10(1e3 / 800), abs=1e-9)
    assert available_dbm(2.0) - available_dbm(1.0) == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_equal_products(cases):
    result = measure_iip3(TWO_TONE, cases.TONE_F1, cases.TONE_F2, cases.TONE_EMF)
    im3 = dbc(cases.TONE_IM3, cases.TONE_AMPLITUDE)
    assert result["im3_dbc"] == pytest.approx(im3, abs=0.2)
    assert result["iip3_dbm"] == pytest.approx(available_dbm(cases.TONE_EMF) - im3 / 2, abs=0.1)


@pytest.mark.parametrize("side", (0, 1))
def test_worse_side_both_orders(cases, side):
    name = ("low", "high")[side]
    path = CASES / f"generated_two_tone_{name}_im3_worse.txt"
    result = measure_iip3(path, cases.WIDE_F1, cases.WIDE_F2, cases.TONE_EMF)
    im3 = dbc(cases.WIDE_IM3[0], cases.WIDE_AMPLITUDES[side])
    assert result["im3_dbc"] == pytest.approx(im3, abs=0.2)
    assert result["iip3_dbm"] == pytest.approx(available_dbm(cases.TONE_EMF) - im3 / 2, abs=0.1)


# TWO LEVELS
@pytest.mark.parametrize("reverse", (False, True))
def test_two_levels_cubic_both_orders(cases, levels, reverse):
    paths, emfs = [LOW, HIGH], [levels.LEVEL_EMF, 2 * levels.LEVEL_EMF]
    if reverse:
        paths, emfs = paths[::-1], emfs[::-1]
    result = measure_two_levels(paths, cases.WIDE_F1, cases.WIDE_F2, emfs)
    assert result["im3_slope"] == pytest.approx(3, abs=0.03)
    assert result["tone_slope"] == pytest.approx(1, abs=0.01)
    low_dbc = dbc(levels.LEVEL_IM3[0], levels.LEVEL_TONES[0])
    assert result["im3_dbc"] == pytest.approx(low_dbc, abs=0.2)
    assert result["im3_high_dbc"] == pytest.approx(low_dbc + 20 * math.log10(levels.CUBIC / 2), abs=0.2)
    assert result["iip3_dbm"] == pytest.approx(available_dbm(levels.LEVEL_EMF) - low_dbc / 2, abs=0.1)
    assert result["iip3_high_dbm"] == pytest.approx(result["iip3_dbm"], abs=0.1)


def test_two_levels_square_law(cases, levels):
    result = measure_two_levels([HIGH_SLOPE2, LOW], cases.WIDE_F1, cases.WIDE_F2,
                                [2 * levels.LEVEL_EMF, levels.LEVEL_EMF])
    assert result["im3_slope"] == pytest.approx(2, abs=0.03)
    # at 2 dB/dB the intercept read at the higher level lies 3 dB above the lower one
    assert result["iip3_high_dbm"] - result["iip3_dbm"] == pytest.approx(3.01, abs=0.1)


def test_two_levels_swapped_emf_is_caught(cases, levels):
    # the records named against the wrong levels turn the slope negative
    result = measure_two_levels([LOW, HIGH], cases.WIDE_F1, cases.WIDE_F2,
                                [2 * levels.LEVEL_EMF, levels.LEVEL_EMF])
    assert result["im3_slope"] == pytest.approx(-3, abs=0.03)


def test_two_levels_bad_input_fails(cases, levels, tmp_path):
    with pytest.raises(MeasureError, match="levels must differ"):
        measure_two_levels([LOW, HIGH], cases.WIDE_F1, cases.WIDE_F2, [levels.LEVEL_EMF] * 2)
    with pytest.raises(MeasureError, match="two records"):
        measure_two_levels([LOW], cases.WIDE_F1, cases.WIDE_F2, [levels.LEVEL_EMF])
    with pytest.raises(MeasureError, match="cannot read"):
        measure_two_levels([LOW, tmp_path / "absent.txt"], cases.WIDE_F1, cases.WIDE_F2,
                           [levels.LEVEL_EMF, 2 * levels.LEVEL_EMF])


def test_two_levels_garbled_file_fails(cases, levels, garble, run_tool):
    path, message = garble(HIGH)
    with pytest.raises(MeasureError, match=message):
        measure_two_levels([LOW, path], cases.WIDE_F1, cases.WIDE_F2,
                           [levels.LEVEL_EMF, 2 * levels.LEVEL_EMF])
    done = run_tool("iip3meas.py", LOW, path, "--f1", cases.WIDE_F1, "--f2", cases.WIDE_F2,
                    "--emf", levels.LEVEL_EMF, 2 * levels.LEVEL_EMF)
    assert done.returncode == 2
    assert done.stderr.startswith("error: ") and str(path) in done.stderr
    assert done.stdout == ""


def test_cli_two_levels(cases, levels, run_tool):
    done = run_tool("iip3meas.py", HIGH, LOW, "--f1", cases.WIDE_F1, "--f2", cases.WIDE_F2,
                    "--emf", 2 * levels.LEVEL_EMF, levels.LEVEL_EMF)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert sorted(figures) == ["iip3_dbm", "iip3_high_dbm", "im3_dbc", "im3_high_dbc", "im3_slope", "tone_slope"]
    assert float(figures["im3_slope"]) == pytest.approx(3, abs=0.03)


@pytest.mark.parametrize("emfs", (["0.02"], ["0.02", "0.04", "0.08"]))
def test_cli_emf_count_must_match(cases, run_tool, emfs):
    done = run_tool("iip3meas.py", LOW, HIGH, "--f1", cases.WIDE_F1, "--f2", cases.WIDE_F2, "--emf", *emfs)
    assert done.returncode == 2
    assert "give one or two of each" in done.stderr


# BAD RECORDS
def test_record_shorter_than_common_period_fails(cases):
    path = CASES / "generated_two_tone_low_im3_worse.txt"
    with pytest.raises(MeasureError, match="shorter than the common period of 200 ns"):
        measure_iip3(path, cases.TONE_F1, cases.TONE_F2, cases.TONE_EMF)


def test_missing_file_fails(cases, tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure_iip3(tmp_path / "absent.txt", cases.TONE_F1, cases.TONE_F2, cases.TONE_EMF)


def test_garbled_file_fails(cases, garble, run_tool):
    path, message = garble(TWO_TONE)
    with pytest.raises(MeasureError, match=message) as failure:
        measure_iip3(path, cases.TONE_F1, cases.TONE_F2, cases.TONE_EMF)
    assert str(path) in str(failure.value)
    done = run_tool("iip3meas.py", path, "--f1", cases.TONE_F1, "--f2", cases.TONE_F2, "--emf", cases.TONE_EMF)
    assert done.returncode == 2
    assert done.stderr.startswith("error: ") and str(path) in done.stderr
    assert done.stdout == ""


# COMMAND LINE
def test_cli_reads_inside_signoff_dir(cases, run_tool):
    env = {**os.environ, "SIGNOFF_DIR": str(CASES)}
    done = run_tool("iip3meas.py", TWO_TONE.name, "--f1", cases.TONE_F1, "--f2", cases.TONE_F2,
                    "--emf", cases.TONE_EMF, env=env)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert sorted(figures) == ["iip3_dbm", "im3_dbc"]
    im3 = dbc(cases.TONE_IM3, cases.TONE_AMPLITUDE)
    assert float(figures["iip3_dbm"]) == pytest.approx(available_dbm(cases.TONE_EMF) - im3 / 2, abs=0.1)


def test_cli_missing_file_fails(cases, run_tool, tmp_path):
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    done = run_tool("iip3meas.py", TWO_TONE.name, "--f1", cases.TONE_F1, "--f2", cases.TONE_F2,
                    "--emf", cases.TONE_EMF, env=env)
    assert done.returncode == 2
    assert done.stderr.startswith("error: ") and str(tmp_path) in done.stderr


# ADDED PRODUCT
# The part's product is added at another phase than the circuit's own, so a difference of
# magnitudes would read it wrong.
ADDED_F1 = 2.40e9
ADDED_F2 = 2.50e9
ADDED_TONES = (0.30, 0.24)
OWN_IM3 = (1.2e-3, 0.3e-3)


def added_record(path, added, end=12e-9, step=2e-12):
    low, high = 2 * ADDED_F1 - ADDED_F2, 2 * ADDED_F2 - ADDED_F1
    rows = []
    for index in range(round(end / step) + 1):
        time = index * step
        rows.append((time, ADDED_TONES[0] * math.sin(2 * math.pi * ADDED_F1 * time + 0.4)
                     + ADDED_TONES[1] * math.sin(2 * math.pi * ADDED_F2 * time + 1.1)
                     + OWN_IM3[0] * math.sin(2 * math.pi * low * time + 2.0)
                     + OWN_IM3[1] * math.sin(2 * math.pi * high * time - 0.7)
                     + added[0] * math.sin(2 * math.pi * low * time - 1.0)
                     + added[1] * math.sin(2 * math.pi * high * time + 2.5)))
    with open(path, "w") as handle:
        handle.write(" time            vod           \n")
        handle.writelines(f"{time: .10e} {vod: .10e}\n" for time, vod in rows)
    return path


@pytest.mark.parametrize("added", ((3e-5, 1e-5), (1e-5, 3e-5)))
def test_added_product_worse_side_both_orders(tmp_path, added):
    with_part = added_record(tmp_path / "with.txt", added)
    without_part = added_record(tmp_path / "without.txt", (0, 0))
    expected = max(dbc(added[0], ADDED_TONES[0]), dbc(added[1], ADDED_TONES[1]))
    assert added_im3_dbc(with_part, without_part, ADDED_F1, ADDED_F2) == pytest.approx(expected, abs=0.2)


def test_added_product_halved(tmp_path):
    without_part = added_record(tmp_path / "without.txt", (0, 0))
    full = added_im3_dbc(added_record(tmp_path / "full.txt", (3e-5, 0)), without_part, ADDED_F1, ADDED_F2)
    half = added_im3_dbc(added_record(tmp_path / "half.txt", (1.5e-5, 0)), without_part, ADDED_F1, ADDED_F2)
    assert full - half == pytest.approx(20 * math.log10(2), abs=0.1)


def test_added_product_bad_input_fails(tmp_path, garble):
    with_part = added_record(tmp_path / "with.txt", (3e-5, 1e-5))
    without_part = added_record(tmp_path / "without.txt", (0, 0))
    with pytest.raises(MeasureError, match="same product"):
        added_im3_dbc(without_part, without_part, ADDED_F1, ADDED_F2)
    shorter = added_record(tmp_path / "shorter.txt", (0, 0), end=11e-9)
    with pytest.raises(MeasureError, match="cannot be compared"):
        added_im3_dbc(with_part, shorter, ADDED_F1, ADDED_F2)
    with pytest.raises(MeasureError, match="cannot read"):
        added_im3_dbc(with_part, tmp_path / "absent.txt", ADDED_F1, ADDED_F2)
    path, message = garble(without_part)
    with pytest.raises(MeasureError, match=message):
        added_im3_dbc(with_part, path, ADDED_F1, ADDED_F2)

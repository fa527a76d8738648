import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from tools.modelfit import (MODEL_PARAMETERS, picks_near, readings_needed, bank_bits, detector_file, detector_line, detector_point,
                            diode_threshold, fit_series_resonance, largest_difference, level_file, noise_factor,
                            noise_file, parse_report, part_module, resonance_file, series, series_file,
                            series_resonance, shunt, shunt_file, worse)
from tools.spicedata import MeasureError, read_wrdata, real_vector, vector

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ORDERS = ("ascending", "descending")
F0 = 2.44e9


@pytest.fixture(scope="module")
def model_cases():
    spec = importlib.util.spec_from_file_location("make_model_cases", CASES / "make_model_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def passives(order):
    _, freq, data = read_wrdata(CASES / f"generated_passives_{order}.txt")
    return freq, vector(data, "y"), vector(data, "z")


# PASSIVES
@pytest.mark.parametrize("order", ORDERS)
def test_shunt_gives_known_c_and_g(model_cases, order):
    capacitance, conductance = shunt_file(CASES / f"generated_passives_{order}.txt", "y", F0)
    assert capacitance == pytest.approx(model_cases.SHUNT_C, rel=1e-6)
    assert conductance == pytest.approx(model_cases.SHUNT_G, rel=1e-6)


def test_shunt_keeps_sign_and_scale(model_cases):
    freq, y, _ = passives("ascending")
    assert shunt(freq, 2 * y, F0)[0] == pytest.approx(2 * model_cases.SHUNT_C, rel=1e-6)
    assert shunt(freq, np.conj(y), F0)[0] == pytest.approx(-model_cases.SHUNT_C, rel=1e-6)


@pytest.mark.parametrize("order", ORDERS)
def test_series_gives_known_l_and_r(model_cases, order):
    inductance, resistance = series_file(CASES / f"generated_passives_{order}.txt", "z", F0)
    assert inductance == pytest.approx(model_cases.COIL_L, rel=1e-6)
    assert resistance == pytest.approx(model_cases.COIL_R, rel=1e-6)


def test_series_that_is_not_inductive_fails():
    freq, _, z = passives("ascending")
    with pytest.raises(MeasureError, match="not inductive"):
        series(freq, np.conj(z), F0)


# BANK
def bank_admittances(fixed, bits):
    w = 2 * math.pi * F0
    result = {0: complex(fixed[1], w * fixed[0])}
    for bit, (capacitance, conductance) in enumerate(bits):
        result[1 << bit] = result[0] + complex(conductance, w * capacitance)
    return result


BANK_FIXED = (876e-15, 88e-6)
BANK_BITS = ((26e-15, 12e-6), (55e-15, 34e-6), (112e-15, 79e-6), (225e-15, 173e-6))


def test_bank_bits_known_answer():
    result = bank_bits(bank_admittances(BANK_FIXED, BANK_BITS), F0)
    assert result["C_FIXED"] == pytest.approx(BANK_FIXED[0], rel=1e-9)
    assert result["G_FIXED"] == pytest.approx(BANK_FIXED[1], rel=1e-9)
    for bit, (capacitance, conductance) in enumerate(BANK_BITS):
        assert result[f"C_BIT{bit}"] == pytest.approx(capacitance, rel=1e-9)
        assert result[f"G_BIT{bit}"] == pytest.approx(conductance, rel=1e-9)


def test_bank_bit_without_capacitance_fails():
    admittances = bank_admittances(BANK_FIXED, BANK_BITS)
    admittances[4] = admittances[0]
    with pytest.raises(MeasureError, match="bit 2 adds no capacitance"):
        bank_bits(admittances, F0)


def test_bank_missing_code_fails():
    admittances = bank_admittances(BANK_FIXED, BANK_BITS)
    del admittances[8]
    with pytest.raises(MeasureError, match="code 8"):
        bank_bits(admittances, F0)


# INPUT NETWORK AND CORE
@pytest.mark.parametrize("order", ORDERS)
def test_series_resonance_fit_known_answer(model_cases, order):
    gm0, f_in, q_in, misfit = resonance_file(CASES / f"generated_core_gm_{order}.txt", "isc_p")
    assert gm0 == pytest.approx(model_cases.GM0, rel=1e-5)
    assert f_in == pytest.approx(model_cases.F_IN, rel=1e-5)
    assert q_in == pytest.approx(model_cases.Q_IN, rel=1e-5)
    assert misfit < 1e-4


def test_series_resonance_scales_with_gm(model_cases):
    _, freq, data = read_wrdata(CASES / "generated_core_gm_ascending.txt")
    gm0, f_in, _, _ = fit_series_resonance(freq, 2 * vector(data, "isc_p"))
    assert gm0 == pytest.approx(2 * model_cases.GM0, rel=1e-5)
    assert f_in == pytest.approx(model_cases.F_IN, rel=1e-5)


def test_series_resonance_gives_its_own_form():
    assert series_resonance(2.2e9, 0.01, 2.2e9, 1.0) == pytest.approx(0.01)
    # 10 % above F_IN the detuning is 1.1 - 1/1.1 and the gate factor 1/1.1
    assert series_resonance(2.42e9, 0.01, 2.2e9, 1.0) == pytest.approx(0.0089296, rel=1e-4)
    assert series_resonance(2.0e9, 0.01, 2.2e9, 1.0) > series_resonance(2.42e9, 0.01, 2.2e9, 1.0)


def test_sharp_parallel_resonance_is_no_series_fit():
    freq = np.linspace(2.0e9, 2.9e9, 91)
    sharp = 0.01 / np.abs(1 + 1j * 8 * (freq / 2.44e9 - 2.44e9 / freq))
    with pytest.raises(MeasureError, match="series resonance|no series resonance"):
        fit_series_resonance(freq, sharp)


def test_noise_factor_known_answer(model_cases):
    assert noise_file(CASES / "generated_core_noise.txt", F0) == pytest.approx(model_cases.NOISE_FACTOR, rel=1e-6)


def test_noise_factor_is_read_at_its_frequency(model_cases):
    _, freq, data = read_wrdata(CASES / "generated_core_noise.txt")
    off = noise_factor(freq, vector(data, "inoise_spectrum"), 2.2e9)
    assert abs(off / model_cases.NOISE_FACTOR - 1) > 0.05


# DETECTOR AND BIAS
def test_detector_point_known_answer(model_cases):
    [(amplitude, reading)] = detector_file(CASES / "generated_detector.txt", [("atest", "outp")],
                                           model_cases.DETECTOR_F0, 10e-9, 0.1e-3)
    assert amplitude == pytest.approx(model_cases.DETECTOR_AMPLITUDE, rel=5e-3)
    assert reading == pytest.approx(model_cases.DETECTOR_LEVEL, abs=20e-6)


def test_detector_that_still_moves_fails(model_cases):
    with pytest.raises(MeasureError, match="still moves"):
        detector_file(CASES / "generated_detector.txt", [("atest_drifting", "outp")], model_cases.DETECTOR_F0,
                      10e-9, 0.1e-3)


def test_detector_point_needs_two_windows(model_cases):
    _, time, data = read_wrdata(CASES / "generated_detector.txt")
    with pytest.raises(MeasureError, match="shorter"):
        detector_point(time, real_vector(data, "atest"), real_vector(data, "outp"), model_cases.DETECTOR_F0,
                       40e-9, 0.1e-3)


def test_pad_level(model_cases):
    assert level_file(CASES / "generated_detector.txt", "atest_vb", 10e-9) == pytest.approx(
        model_cases.VB_LEVEL, abs=1e-9)


@pytest.mark.parametrize("amplitudes", [(0.03, 0.06, 0.09), (0.09, 0.06, 0.03)])
def test_detector_line_known_answer(amplitudes):
    readings = [0.9155 + 0.243 * each for each in amplitudes]
    offset, slope = detector_line(amplitudes, readings)
    assert offset == pytest.approx(0.9155, abs=1e-9)
    assert slope == pytest.approx(0.243, rel=1e-9)
    _, falling = detector_line(amplitudes, [0.9155 - 0.243 * each for each in amplitudes])
    assert falling == pytest.approx(-0.243, rel=1e-9)


def test_detector_line_needs_two_amplitudes():
    with pytest.raises(MeasureError, match="two different amplitudes"):
        detector_line([0.06, 0.06, 0.06], [0.92, 0.93, 0.94])


def test_diode_threshold_known_answer():
    assert diode_threshold(0.7638, 0.6798) == pytest.approx(0.5958, abs=1e-9)
    with pytest.raises(MeasureError):
        diode_threshold(0.6798, 0.7638)


# COMPARISON
def test_largest_difference_in_both_orders():
    model = {0: 16.0, 1: 17.5, 2: 19.0}
    transistor = {0: 16.2, 1: 17.0, 2: 18.9}
    assert largest_difference(model, transistor) == (pytest.approx(0.5), 1)
    assert largest_difference(transistor, model) == (pytest.approx(0.5), 1)
    backwards = {code: model[code] for code in reversed(list(model))}
    assert largest_difference(backwards, transistor) == (pytest.approx(0.5), 1)
    below = {0: 15.2, 1: 17.5, 2: 19.0}
    assert largest_difference(below, transistor) == (pytest.approx(1.0), 0)


def test_largest_difference_needs_the_same_codes():
    with pytest.raises(MeasureError, match="differ"):
        largest_difference({0: 1.0, 1: 2.0}, {0: 1.0})


def test_worse_in_both_orders():
    assert worse({"early": 127.97, "late": 157.22}) == ("late", 157.22)
    assert worse({"late": 157.22, "early": 127.97}) == ("late", 157.22)
    assert worse({"early": 160.0, "late": 157.22}) == ("early", 160.0)
    with pytest.raises(MeasureError):
        worse({"early": math.nan, "late": 1.0})


# FILES
@pytest.mark.parametrize("reader", [
    lambda path: shunt_file(path, "y", F0),
    lambda path: series_file(path, "z", F0),
    lambda path: resonance_file(path, "isc_p"),
    lambda path: noise_file(path, F0),
    lambda path: detector_file(path, [("atest", "outp")], 0.5e9, 10e-9, 0.1e-3),
    lambda path: level_file(path, "atest_vb", 10e-9),
])
def test_missing_file_fails(tmp_path, reader):
    with pytest.raises(MeasureError, match="cannot read"):
        reader(tmp_path / "absent.txt")


@pytest.mark.parametrize("source, reader", [
    ("generated_passives_ascending.txt", lambda path: shunt_file(path, "y", F0)),
    ("generated_core_gm_descending.txt", lambda path: resonance_file(path, "isc_p")),
    ("generated_detector.txt", lambda path: detector_file(path, [("atest", "outp")], 0.5e9, 10e-9, 0.1e-3)),
])
def test_garbled_file_fails(garble, source, reader):
    path, message = garble(CASES / source)
    with pytest.raises(MeasureError, match=message):
        reader(path)


def test_wrong_vector_or_scale_fails():
    with pytest.raises(MeasureError, match="no vector 'y22'"):
        shunt_file(CASES / "generated_passives_ascending.txt", "y22", F0)
    with pytest.raises(MeasureError, match="scale is 'time'"):
        shunt_file(CASES / "generated_detector.txt", "atest", F0)


# REPORT OF THE TESTBENCH
def report_text():
    return (CASES / "generated_model_report.txt").read_text()


def test_report_known_answer(model_cases):
    report = parse_report(report_text())
    assert report["tester"] == {"pass": True, "code": model_cases.REPORT_PICK, "fault": "none",
                                "spread_mv": pytest.approx(model_cases.REPORT_SPREAD_MV)}
    assert [report["gain"][code] for code in range(16)] == pytest.approx(list(model_cases.REPORT_GAINS))
    assert report["peak"][0] == pytest.approx(model_cases.REPORT_PEAKS[0] * 1e9)
    assert report["peak"][15] is None
    assert report["best"] == model_cases.REPORT_PICK
    assert report["nf"]["nf_db"] == pytest.approx(model_cases.REPORT_NF_DB)
    assert report["detector"]["mv_per_0p1db"] == pytest.approx(model_cases.REPORT_DETECTOR_MV)
    assert report["mode"] == {"lin": model_cases.REPORT_MODE[0], "lin_trim": model_cases.REPORT_MODE[1]}
    assert report["noise"] == [{"pass": bool(passed), "code": code} for passed, code in model_cases.REPORT_NOISE]
    for case, (release, wake) in model_cases.REPORT_WAKE.items():
        assert report["wake"][case] == {"release_ns": pytest.approx(release), "wake_ns": pytest.approx(wake)}


def test_report_of_a_failed_part():
    text = report_text().replace("tester pass=1 code=7 fault=none", "tester pass=0 code=0 fault=flat_detector")
    assert parse_report(text)["tester"]["fault"] == "flat_detector"
    assert parse_report(text)["tester"]["pass"] is False


@pytest.mark.parametrize("spoil, message", [
    (lambda text: re.sub(r"gain code=9 .*\n", "", text), "no gain for code 9"),
    (lambda text: text.replace("gain code=9 ", "gain code=8 "), "code 8 given twice"),
    (lambda text: text.replace("end\n", ""), "no end record"),
    (lambda text: text.replace("nf_db=2.9740", "nf_db=2.97x0"), "not a number"),
    (lambda text: text.replace("model best=7", "model best=7 extra=1"), "fields"),
    (lambda text: text.replace("model best=7", "modle best=7"), "unknown record"),
    (lambda text: text.replace("fault=none", "fault=broken"), "unknown tester fault"),
    (lambda text: text.replace("wake case=late", "wake case=early"), "given twice"),
    (lambda text: text.replace("gain code=3 ", "gain code=16 "), "not a code"),
    (lambda text: text + "tester pass=1 code=7 fault=none spread_mv=1.0\n", "after the end"),
    (lambda text: "", "no tester"),
    (lambda text: re.sub(r"mode .*\n", "", text), "no mode record"),
    (lambda text: text.replace("mode lin=1", "mode lin=2"), "mode lin=2"),
    (lambda text: text.replace("noise run=1 ", "noise run=2 "), "out of order"),
    (lambda text: text.replace("noise run=2 pass=0", "noise run=2 pass=3"), "out of order or pass 3"),
])
def test_garbled_report_fails(spoil, message):
    with pytest.raises(MeasureError, match=message):
        parse_report(spoil(report_text()))


# PART MODULE
def test_parameter_list_matches_the_model():
    source = (ROOT / "model" / "nemwakelna_model.sv").read_text()
    assert tuple(re.findall(r"parameter (?:real|int)\s+(\w+)", source)) == MODEL_PARAMETERS


def test_part_module_sets_every_parameter():
    values = {name: index + 1.5 for index, name in enumerate(MODEL_PARAMETERS)}
    values["LIN_CODE"] = 6
    text = part_module(values)
    for index, name in enumerate(MODEL_PARAMETERS):
        wanted = "6" if name == "LIN_CODE" else f"{index + 1.5:.9e}"
        assert re.search(rf"\.{name}\(([^)]+)\)", text).group(1) == wanted


@pytest.mark.parametrize("values, complete, message", [
    ({"GM0": 1.0}, True, "no value"),
    ({"GAIN": 1.0}, False, "unknown model parameter GAIN"),
    ({"GM0": math.inf}, False, "GM0 is inf"),
    ({"LIN_CODE": 4.0}, False, "LIN_CODE is 4.0, not an integer"),
])
def test_part_module_refuses(values, complete, message):
    with pytest.raises(MeasureError, match=message):
        part_module(values, complete)


# METER NOISE COUNTS
def test_picks_near_known_answer():
    runs = [{"pass": True, "code": 7}, {"pass": True, "code": 8}, {"pass": True, "code": 5},
            {"pass": False, "code": 7}, {"pass": True, "code": 6}]
    assert picks_near(runs, 7, 1) == 3
    assert picks_near(runs, 7, 0) == 1
    assert picks_near(runs, 6, 1) == 3


@pytest.mark.parametrize("within, needed", [
    ({1: 48, 2: 50, 4: 50}, 2),
    ({4: 50, 2: 50, 1: 48}, 2),
    ({1: 50, 2: 49, 4: 50}, 4),
    ({1: 50, 2: 50, 4: 50}, 1),
    ({1: 40, 2: 50, 4: 49}, None),
])
def test_readings_needed(within, needed):
    assert readings_needed(within, 50) == needed


@pytest.mark.parametrize("within, message", [({}, "no counts"), ({1: 51}, "51 of 50"), ({1: -1}, "-1 of 50")])
def test_readings_needed_refuses(within, message):
    with pytest.raises(MeasureError, match=message):
        readings_needed(within, 50)


def test_picks_near_refuses_no_runs():
    with pytest.raises(MeasureError, match="no trim runs"):
        picks_near([], 7, 1)


@pytest.mark.parametrize("runs, best", [
    ([{"pass": True}], 7),
    ([{"pass": True, "code": 16}], 7),
    ([{"pass": 1, "code": 7}], 7),
    ([{"pass": True, "code": 7}], 16),
])
def test_picks_near_refuses_garbled_runs(runs, best):
    with pytest.raises(MeasureError, match="garbled|not a code"):
        picks_near(runs, best, 1)

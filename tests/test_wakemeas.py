import math
from pathlib import Path

import pytest

from tools.spicedata import MeasureError, read_wrdata
from tools.wakemeas import measure_wake, worse

CASES = Path(__file__).resolve().parent / "cases"
WAKE = CASES / "generated_wake.txt"
WAKE_AUX = CASES / "generated_wake_aux.txt"
NAMES = ["time", "vod", "idd", "iref", "ready", "vgp", "vgn", "vgauxp", "vgauxn"]


def measure(cases, path=WAKE, **overrides):
    settings = dict(t_en=cases.WAKE_T_EN, emf_amplitude=cases.WAKE_EMF, vdd=cases.WAKE_VDD,
                    f0=cases.WAKE_F0, settle_ns=cases.WAKE_SETTLE_NS)
    settings.update(overrides)
    return measure_wake(path, **settings)


def rewrite(cases, path, change, source=WAKE):
    """Copy of a wake case with its vectors changed by change(vectors)."""
    _, time, data = read_wrdata(source)
    vectors = {"time": time, **data}
    change(vectors)
    names = [name for name in NAMES if name in vectors]
    cases.write(path, names, zip(*(vectors[name] for name in names)))
    return path


# KNOWN ANSWERS
def test_wake_time(cases):
    # the envelope enters 1 dB at t_on + tau ln(1 / (1 - 10^(-1/20))), read to within one period
    enters = cases.WAKE_T_ON - cases.WAKE_T_EN + cases.WAKE_TAU * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert measure(cases)["wake_ns"] == pytest.approx(enters * 1e9, abs=0.3)


def test_overshoot_counts_until_it_ends(cases, tmp_path):
    # a 35 % (2.6 dB) overshoot from 5.5 to 7 ns after enable lies above the 1 dB window
    def overshoot(vectors):
        since = vectors["time"] - cases.WAKE_T_EN
        swing = vectors["vod"] - cases.WAKE_OFFSET
        vectors["vod"] = cases.WAKE_OFFSET + swing * (1 + 0.35 * ((since >= 5.5e-9) & (since < 7e-9)))
    result = measure(cases, rewrite(cases, tmp_path / "overshoot.txt", overshoot))
    assert result["wake_ns"] == pytest.approx(7.0, abs=0.3)
    assert result["gain_db"] == pytest.approx(20 * math.log10(cases.WAKE_AMPLITUDE / cases.WAKE_EMF), abs=0.15)


def test_gain(cases):
    expected = 20 * math.log10(cases.WAKE_AMPLITUDE / cases.WAKE_EMF)
    assert measure(cases)["gain_db"] == pytest.approx(expected, abs=0.15)


def test_power_is_time_weighted(cases):
    # the settled window holds 5 ns at the high current on short steps and 5 ns at the low one
    mean_idd = (cases.WAKE_IDD_HIGH + cases.WAKE_IDD_LOW) / 2
    expected = cases.WAKE_VDD * (mean_idd + cases.WAKE_IREF) * 1e3
    assert measure(cases)["power_mw"] == pytest.approx(expected, rel=0.005)


def test_release_and_gate_error(cases):
    result = measure(cases)
    release = cases.WAKE_RELEASE + cases.WAKE_READY_RAMP / 2
    assert result["release_ns"] == pytest.approx(release * 1e9, abs=0.005)
    decay = math.exp(-release / cases.WAKE_GATE_TAU)
    expected = max(abs(cases.WAKE_VGP[1]), abs(cases.WAKE_VGN[1])) * decay
    assert result["gate_error_mv"] == pytest.approx(expected * 1e3, abs=0.5)


def test_gate_error_either_sign(cases, tmp_path):
    def mirror(vectors):
        vectors["vgp"] = 2 * cases.WAKE_VGP[0] - vectors["vgp"]
        vectors["vgn"] = 2 * cases.WAKE_VGN[0] - vectors["vgn"]
    path = rewrite(cases, tmp_path / "mirrored_gates.txt", mirror)
    assert measure(cases, path)["gate_error_mv"] == pytest.approx(measure(cases)["gate_error_mv"], abs=0.01)


def test_swapped_ready_edge_fails(cases, tmp_path):
    def invert(vectors):
        vectors["ready"] = cases.WAKE_VDD - vectors["ready"]
    path = rewrite(cases, tmp_path / "inverted_ready.txt", invert)
    with pytest.raises(MeasureError, match="ready never rises"):
        measure(cases, path)


def test_no_output_after_enable_fails(cases, tmp_path):
    def silence(vectors):
        vectors["vod"] = 0 * vectors["vod"]
    path = rewrite(cases, tmp_path / "silent.txt", silence)
    with pytest.raises(MeasureError, match="no output"):
        measure(cases, path)


# AUXILIARY GATES
def aux_error_mv(cases, step):
    release = cases.WAKE_RELEASE + cases.WAKE_READY_RAMP / 2
    return abs(step) * math.exp(-release / cases.WAKE_AUX_TAU) * 1e3


def test_aux_gate_error(cases):
    result = measure(cases, WAKE_AUX, aux=True)
    expected = max(aux_error_mv(cases, cases.WAKE_VGAUXP[1]), aux_error_mv(cases, cases.WAKE_VGAUXN[1]))
    assert expected == pytest.approx(4.35, abs=0.01)
    assert result["aux_gate_error_mv"] == pytest.approx(expected, abs=0.05)
    # the main gates' figure is the same as without the auxiliary ones
    assert result["gate_error_mv"] == pytest.approx(measure(cases)["gate_error_mv"], abs=1e-9)


def test_aux_gate_error_takes_the_worse_side_either_way(cases, tmp_path):
    # the larger step moved to the p side, and both steps of the other sign
    def swap(vectors):
        vectors["vgauxp"], vectors["vgauxn"] = vectors["vgauxn"] - 0.01, vectors["vgauxp"] + 0.01
    def mirror(vectors):
        vectors["vgauxp"] = 2 * cases.WAKE_VGAUXP[0] - vectors["vgauxp"]
        vectors["vgauxn"] = 2 * cases.WAKE_VGAUXN[0] - vectors["vgauxn"]
    straight = measure(cases, WAKE_AUX, aux=True)["aux_gate_error_mv"]
    for name, change in (("swapped", swap), ("mirrored", mirror)):
        path = rewrite(cases, tmp_path / f"{name}_aux.txt", change, WAKE_AUX)
        assert measure(cases, path, aux=True)["aux_gate_error_mv"] == pytest.approx(straight, abs=0.01), name


def test_aux_gates_absent_fail(cases):
    with pytest.raises(MeasureError, match="no vector 'vgauxp'"):
        measure(cases, aux=True)


def test_one_aux_gate_absent_fails(cases, tmp_path):
    path = rewrite(cases, tmp_path / "no_vgauxn.txt", lambda vectors: vectors.pop("vgauxn"), WAKE_AUX)
    with pytest.raises(MeasureError, match="no vector 'vgauxn'"):
        measure(cases, path, aux=True)


def test_normal_mode_has_no_aux_figure(cases):
    assert "aux_gate_error_mv" not in measure(cases, WAKE_AUX)


def test_garbled_aux_file_fails(cases, garble):
    path, message = garble(WAKE_AUX)
    with pytest.raises(MeasureError, match=message):
        measure(cases, path, aux=True)


# WORST OF TWO
def test_worse_aux_both_orders():
    early = {"wake_ns": 180.0, "gain_db": 11.2, "power_mw": 8.4, "release_ns": 125.0, "gate_error_mv": 12.0,
             "aux_gate_error_mv": 1.5}
    late = {"wake_ns": 170.0, "gain_db": 11.9, "power_mw": 8.1, "release_ns": 156.0, "gate_error_mv": 7.0,
            "aux_gate_error_mv": 2.5}
    for first, second in ((early, late), (late, early)):
        result = worse(first, second)
        assert result["aux_gate_error_mv"] == 2.5
        assert result["gate_error_mv"] == 12.0
        assert result["wake_ns"] == 180.0


def test_worse_of_mixed_modes_fails():
    normal = {"wake_ns": 180.0, "gain_db": 11.2, "power_mw": 8.4, "release_ns": 125.0, "gate_error_mv": 12.0}
    with pytest.raises(MeasureError, match="different figures"):
        worse(normal, {**normal, "aux_gate_error_mv": 1.0})


def test_worse_both_orders():
    early = {"wake_ns": 180.0, "gain_db": 11.2, "power_mw": 8.4, "release_ns": 125.0, "gate_error_mv": 12.0}
    late = {"wake_ns": 210.0, "gain_db": 11.9, "power_mw": 8.1, "release_ns": 156.0, "gate_error_mv": 7.0}
    expected = {"wake_ns": 210.0, "gain_db": 11.2, "power_mw": 8.4, "release_ns": 156.0, "gate_error_mv": 12.0}
    assert worse(early, late) == expected
    assert worse(late, early) == expected


# BAD RECORDS
def test_record_too_short_fails(cases):
    with pytest.raises(MeasureError, match="settled window"):
        measure(cases, settle_ns=40)
    with pytest.raises(MeasureError, match="settled window"):
        measure(cases, t_en=25e-9)


def test_missing_vector_fails(cases, tmp_path):
    path = rewrite(cases, tmp_path / "no_vgn.txt", lambda vectors: vectors.pop("vgn"))
    with pytest.raises(MeasureError, match="no vector 'vgn'"):
        measure(cases, path)


def test_missing_file_fails(cases, tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure(cases, tmp_path / "absent.txt")


def test_garbled_file_fails(cases, garble):
    path, message = garble(WAKE)
    with pytest.raises(MeasureError, match=message) as failure:
        measure(cases, path)
    assert str(path) in str(failure.value)

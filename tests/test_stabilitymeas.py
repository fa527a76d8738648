import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tools.spicedata import MeasureError, read_wrdata
from tools.stabilitymeas import least_mu, least_of, least_over_codes, mu_factor, read_two_port, s_parameters

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def networks():
    spec = importlib.util.spec_from_file_location("make_stability_cases", CASES / "make_stability_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pair(name):
    return (CASES / f"generated_twoport_{name}_port1.txt", CASES / f"generated_twoport_{name}_port2.txt")


def mu_by_load_circle(s, points=20000):
    """1 / the largest |output reflection| over passive sources on the unit circle."""
    source = np.exp(2j * np.pi * np.arange(points) / points)
    output = s[1, 1] + s[0, 1] * s[1, 0] * source / (1 - s[0, 0] * source)
    return 1 / np.max(np.abs(output))


# KNOWN ANSWERS
@pytest.mark.parametrize("name", ("unilateral", "attenuator", "bilateral", "unstable"))
def test_s_parameters_from_port_voltages(networks, name):
    freq, s = read_two_port(*pair(name))
    for index in (0, 25, 50):
        known = getattr(networks, name)(freq[index])
        for row, column in ((0, 0), (0, 1), (1, 0), (1, 1)):
            assert s[f"s{row + 1}{column + 1}"][index] == pytest.approx(known[row, column], abs=1e-6)


@pytest.mark.parametrize("order", ("", "_descending"))
def test_unilateral_least_at_s22_peak(networks, order):
    freq, s = read_two_port(*pair(f"unilateral{order}"))
    mu, at = least_mu(freq, s)
    assert mu == pytest.approx(1 / networks.UNILATERAL_S22, abs=1e-5)
    assert at == pytest.approx(networks.UNILATERAL_PEAK, rel=1e-6)


def test_matched_attenuator(networks):
    freq, s = read_two_port(*pair("attenuator"))
    mu = mu_factor(s["s11"], s["s12"], s["s21"], s["s22"])
    assert np.allclose(mu, 1 / networks.ATTENUATOR_S21 ** 2, atol=1e-5)


def test_bilateral_against_load_circle(networks):
    freq, s = read_two_port(*pair("bilateral"))
    mu = mu_factor(s["s11"], s["s12"], s["s21"], s["s22"])
    for index in range(0, 51, 5):
        assert mu[index] == pytest.approx(mu_by_load_circle(networks.bilateral(freq[index])), rel=1e-4)


def test_factor_sign_and_swap_are_caught(networks):
    # halved transmission, a flipped reflection or swapped drives each move mu by far more than 1 %
    freq, s = read_two_port(*pair("bilateral"))
    right = mu_factor(s["s11"], s["s12"], s["s21"], s["s22"])
    halved = mu_factor(s["s11"], s["s12"], s["s21"] / 2, s["s22"])
    flipped = mu_factor(-s["s11"], s["s12"], s["s21"], s["s22"])
    swapped = mu_factor(s["s22"], s["s21"], s["s12"], s["s11"])
    for wrong in (halved, flipped, swapped):
        assert np.max(np.abs(wrong / right - 1)) > 0.05


def test_s_parameters_scale_with_emf():
    v1, v2 = np.array([0.25 + 0.1j]), np.array([0.8j])
    unit = s_parameters((v1, v2), (v2, v1))
    doubled = s_parameters((2 * v1, 2 * v2), (2 * v2, 2 * v1), emf=2.0)
    for name in unit:
        assert doubled[name] == pytest.approx(unit[name])
    assert unit["s11"][0] == pytest.approx(-0.5 + 0.2j)
    assert unit["s21"][0] == pytest.approx(1.6j)


# LEAST OVER CODES
@pytest.mark.parametrize("reverse", (False, True))
def test_least_code_both_orders(networks, reverse):
    for low_code, high_code in ((15, 0), (0, 15)):
        files = {low_code: pair("unstable"), 8: pair("attenuator"), high_code: pair("unilateral")}
        if reverse:
            files = dict(reversed(list(files.items())))
        mu, at, code, each = least_over_codes(files)
        assert code == low_code
        assert mu == pytest.approx(1 / networks.UNSTABLE_S22, abs=1e-5)
        assert at == pytest.approx(networks.UNILATERAL_PEAK, rel=1e-6)
        assert each[high_code][0] == pytest.approx(1 / networks.UNILATERAL_S22, abs=1e-5)
        assert each[8][0] == pytest.approx(4, abs=1e-5)


def test_tie_goes_to_lower_code():
    files = {15: pair("attenuator"), 8: pair("attenuator")}
    assert least_over_codes(files)[2] == 8


# BAD INPUTS
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_two_port(tmp_path / "absent.txt", pair("unilateral")[1])
    with pytest.raises(MeasureError, match="no trim code"):
        least_over_codes({})


def test_garbled_file_fails(garble, run_tool):
    path, message = garble(pair("bilateral")[1])
    with pytest.raises(MeasureError, match=message):
        read_two_port(pair("bilateral")[0], path)
    done = run_tool("stabilitymeas.py", f"0:{pair('bilateral')[0]}:{path}")
    assert done.returncode == 2
    assert done.stderr.startswith("error: ") and str(path) in done.stderr
    assert done.stdout == ""


def test_real_vector_fails(cases, tmp_path):
    _, freq, data = read_wrdata(pair("unilateral")[0])
    path = tmp_path / "real.txt"
    cases.write(path, ["frequency", "v1", "v2"], zip(freq, data["v1"].real, data["v2"].real))
    with pytest.raises(MeasureError, match="vector 'v1' is real"):
        read_two_port(path, pair("unilateral")[1])


def test_sweep_mismatch_and_short_sweep_fail(cases, tmp_path):
    _, freq, data = read_wrdata(pair("unilateral")[1])
    names = ["frequency", "v1", "v1", "v2", "v2"]
    short = tmp_path / "short.txt"
    keep = freq <= 5e9
    cases.write(short, names, zip(freq[keep], data["v1"].real[keep], data["v1"].imag[keep],
                                  data["v2"].real[keep], data["v2"].imag[keep]))
    with pytest.raises(MeasureError, match="different frequency sweeps"):
        read_two_port(pair("unilateral")[0], short)

    _, freq, first = read_wrdata(pair("unilateral")[0])
    head = tmp_path / "head.txt"
    cases.write(head, names, zip(freq[keep], first["v1"].real[keep], first["v1"].imag[keep],
                                 first["v2"].real[keep], first["v2"].imag[keep]))
    with pytest.raises(MeasureError, match="does not cover 0.1 to 10 GHz"):
        least_over_codes({0: (head, short)})


def test_frequency_scale_required(run_tool):
    done = run_tool("stabilitymeas.py", f"0:{CASES / 'generated_wake.txt'}:{pair('unilateral')[1]}")
    assert done.returncode == 2
    assert "scale is 'time'" in done.stderr


# COMMAND LINE
def test_cli_prints_figures(networks, run_tool):
    runs = [f"{code}:{first}:{second}" for code, (first, second) in
            ((0, pair("attenuator")), (8, pair("unilateral_descending")), (15, pair("attenuator")))]
    done = run_tool("stabilitymeas.py", *runs)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert sorted(figures) == ["mu_min", "mu_min_code", "mu_min_ghz"]
    assert float(figures["mu_min"]) == pytest.approx(1 / networks.UNILATERAL_S22, abs=1e-4)
    assert float(figures["mu_min_ghz"]) == pytest.approx(networks.UNILATERAL_PEAK / 1e9, abs=1e-3)
    assert figures["mu_min_code"] == "8"


@pytest.mark.parametrize("run, message", [
    ("0:absent.txt:absent.txt", "cannot read"),
    ("zero:a.txt:b.txt", "is not CODE:PORT1:PORT2"),
    ("0:a.txt", "is not CODE:PORT1:PORT2"),
])
def test_cli_errors(run_tool, run, message):
    done = run_tool("stabilitymeas.py", run)
    assert done.returncode == 2
    assert done.stderr.startswith("error: ") and message in done.stderr


def test_cli_code_given_twice_fails(run_tool):
    first, second = pair("attenuator")
    done = run_tool("stabilitymeas.py", f"8:{first}:{second}", f"8:{first}:{second}")
    assert done.returncode == 2
    assert "code 8 is given twice" in done.stderr


# LEAST OF SEVERAL FIGURES
@pytest.mark.parametrize("order", (("normal_differential", "lin_common"), ("lin_common", "normal_differential")))
def test_least_of_in_both_orders(order):
    values = {"normal_differential": 1.0013, "lin_common": 1.0420}
    name, mu = least_of({each: values[each] for each in order})
    assert name == "normal_differential"
    assert mu == 1.0013


def test_least_of_tie_goes_to_first_name():
    assert least_of({"normal_common": 1.5, "lin_common": 1.5}) == ("lin_common", 1.5)


@pytest.mark.parametrize("bad", ({}, {"normal_common": float("nan")}, {"lin_common": float("inf")}))
def test_least_of_fails_on_missing_or_garbled(bad):
    with pytest.raises(MeasureError):
        least_of(bad)

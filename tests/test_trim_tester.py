import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tools.modelfit import parse_report, run_model
from tools.spicedata import MeasureError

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


@pytest.mark.parametrize("noise", [0.0, 30.5e-6])
def test_part_with_flat_detector_fails(icarus, tmp_path, noise):
    report = run(tmp_path, {"DET_SLOPE": 0.0}, METER_NOISE=noise)
    assert not report["tester"]["pass"]
    assert report["tester"]["fault"] == "flat_detector"
    # averaged noise of one count rms spreads the 16 codes by a few hundredths of a mV
    assert report["tester"]["spread_mv"] == (0 if noise == 0 else pytest.approx(0.03, abs=0.03))


def test_part_with_high_vb_fails(icarus, tmp_path):
    report = run(tmp_path, {"VB_NOMINAL": 1.2})
    assert not report["tester"]["pass"]
    assert report["tester"]["fault"] == "vb_high"


# METER NOISE AND AVERAGING
def source_default(path, name):
    match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", (ROOT / path).read_text())
    assert match, f"no {name} in {path}"
    return int(match.group(1))


def test_testbench_averages_as_the_datasheet():
    assert source_default("model/model_tb.sv", "READINGS") == source_default("model/trim_tester.sv", "READINGS")


def test_noise_runs_are_reported_and_seeded(icarus, tmp_path):
    for name in ("first", "again", "other"):
        (tmp_path / name).mkdir()
    first = run(tmp_path / "first", NOISE_RUNS=6, READINGS=1, METER_NOISE=300e-6)
    again = run(tmp_path / "again", NOISE_RUNS=6, READINGS=1, METER_NOISE=300e-6)
    other = run(tmp_path / "other", NOISE_RUNS=6, READINGS=1, METER_NOISE=300e-6, METER_SEED=7)
    assert len(first["noise"]) == 6 and all(each["pass"] for each in first["noise"])
    assert first["noise"] == again["noise"]
    # ten counts rms on single readings move the pick, and a new seed moves it elsewhere
    assert len({each["code"] for each in first["noise"]}) > 1
    assert first["noise"] != other["noise"]


def test_averaging_holds_the_pick_against_noise(icarus, tmp_path):
    report = run(tmp_path, NOISE_RUNS=8, READINGS=64, METER_NOISE=60e-6)
    assert all(abs(each["code"] - report["best"]) <= 1 for each in report["noise"])


@pytest.mark.parametrize("record", ["noise run=1 pass=1 code=7", "noise run=0 pass=2 code=7",
                                    "noise run=0 pass=1 code=16"])
def test_garbled_noise_record_fails(icarus, tmp_path, record):
    report = run(tmp_path)
    text = (tmp_path / "model_run.log").read_text().replace("end\n", record + "\nend\n")
    assert parse_report((tmp_path / "model_run.log").read_text())["noise"] == report["noise"] == []
    with pytest.raises(MeasureError, match="noise|code"):
        parse_report(text)


def test_missing_noise_runs_fail(icarus, tmp_path, monkeypatch):
    import tools.modelfit as modelfit
    real = modelfit.parse_report

    def dropped(text):
        report = real(text)
        report["noise"] = report["noise"][:-1]
        return report
    monkeypatch.setattr(modelfit, "parse_report", dropped)
    with pytest.raises(MeasureError, match="2 noise runs, 3 expected"):
        run(tmp_path, NOISE_RUNS=3)


# TRIM PROGRAM ON A TABLE OF READINGS
def table_pick(tmp_path, counts, readings=1, alternate=0, phase=0):
    (tmp_path / "readings.hex").write_text("".join(f"{value:04x}\n" for value in counts))
    binary = tmp_path / "table.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tester_table_tb", "-o", str(binary),
                            f"-Ptester_table_tb.READINGS={readings}", f"-Ptester_table_tb.ALTERNATE={alternate}",
                            f"-Ptester_table_tb.PHASE={phase}",
                            str(ROOT / "tests" / "cases" / "tester_table_tb.sv"),
                            str(ROOT / "model" / "trim_tester.sv")], capture_output=True, text=True)
    assert built.returncode == 0 and not (built.stdout + built.stderr).strip(), built.stdout + built.stderr
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=tmp_path)
    output = ran.stdout + ran.stderr
    assert ran.returncode == 0 and not re.search(r"warning|error", output, re.I), output
    found = re.findall(r"^table pass=(\d) code=(\d+) fault=(\d)$", output, re.M)
    assert len(found) == 1, output
    passed, code, fault = map(int, found[0])
    assert passed and fault == 0, output
    return code


def peaked(best, height=40, base=30000):
    return [base + max(height - 6 * abs(code - best), 0) for code in range(16)]


@pytest.mark.parametrize("best", [2, 9, 13])
def test_table_known_answer(icarus, tmp_path, best):
    assert table_pick(tmp_path, peaked(best)) == best


@pytest.mark.parametrize("order", ["lower_higher", "upper_higher", "exact_tie"])
def test_two_codes_within_one_count_keep_the_lower(icarus, tmp_path, order):
    counts = peaked(6)
    counts[7] = counts[6] + {"lower_higher": -1, "upper_higher": 1, "exact_tie": 0}[order]
    assert table_pick(tmp_path, counts) == 6


def test_two_counts_up_takes_the_higher_code(icarus, tmp_path):
    counts = peaked(6)
    counts[7] = counts[6] + 2
    assert table_pick(tmp_path, counts) == 7


@pytest.mark.parametrize("step, expected", [(1, 6), (2, 7)])
def test_margin_is_one_count_of_the_mean(icarus, tmp_path, step, expected):
    # with 4 readings the sums differ by 4 x step, against a margin of 4 counts
    counts = peaked(6)
    counts[7] = counts[6] + step
    assert table_pick(tmp_path, counts, readings=4) == expected


def test_averaging_cancels_alternating_error(icarus, tmp_path):
    # 9 settle and read clocks a code, so single readings of neighbours get opposite signs of the error
    counts = peaked(9)
    single = [table_pick(tmp_path, counts, readings=1, alternate=8, phase=phase) for phase in (0, 1)]
    assert 9 in single and single != [9, 9]
    assert [table_pick(tmp_path, counts, readings=2, alternate=8, phase=phase) for phase in (0, 1)] == [9, 9]


def test_missing_table_fails(icarus, tmp_path):
    binary = tmp_path / "table.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tester_table_tb", "-o", str(binary),
                    str(ROOT / "tests" / "cases" / "tester_table_tb.sv"), str(ROOT / "model" / "trim_tester.sv")],
                   check=True)
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=tmp_path)
    assert re.search(r"warning|error", ran.stdout + ran.stderr, re.I)


# LINEARITY MODE
def test_mode_takes_its_own_core_parameters(icarus, tmp_path):
    for name in ("normal", "mode"):
        (tmp_path / name).mkdir()
    values = defaults()
    mode_values = {"GM0_LIN": 2 * values["GM0"], "F_IN_LIN": values["F_IN"], "Q_IN_LIN": values["Q_IN"],
                   "C_NODE_LIN": values["C_NODE"], "G_NODE_LIN": values["G_NODE"],
                   "CORE_NOISE_FACTOR_LIN": values["CORE_NOISE_FACTOR"]}
    normal = run(tmp_path / "normal", mode_values)
    mode = run(tmp_path / "mode", mode_values, LIN=1, LIN_TRIM=4)
    assert normal["mode"] == {"lin": 0, "lin_trim": 0} and mode["mode"] == {"lin": 1, "lin_trim": 4}
    for code in range(16):
        assert mode["gain"][code] - normal["gain"][code] == pytest.approx(20 * math.log10(2), abs=1e-3)
    # in the normal mode the mode's parameters change nothing
    for code in range(16):
        gain, _, _ = reference_gain(values, code, F0)
        assert normal["gain"][code] == pytest.approx(20 * math.log10(gain), abs=1e-3)


def test_mode_at_another_code_fails(icarus, tmp_path):
    with pytest.raises(MeasureError, match="lin_trim 3 is not the code 4"):
        run(tmp_path, LIN=1, LIN_TRIM=3)

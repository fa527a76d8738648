import math
import re
import subprocess
from pathlib import Path

import numpy as np

from tools.acmeas import noise_figure_db
from tools.bankmeas import admittance_at
from tools.spicedata import MeasureError, read_sweep, real_vector, vector
from tools.wakemeas import envelope, window_mean

ROOT = Path(__file__).resolve().parent.parent
CODES = range(16)
BITS = range(4)
BANK_CODES = (0, 1, 2, 4, 8)
FIT_TOLERANCE_DB = 0.5
MODEL_SOURCES = ("rtl/wake_seq.sv", "model/nemwakelna_model.sv", "model/trim_tester.sv", "model/model_tb.sv")

# every parameter of model/nemwakelna_model.sv, in its order
MODEL_PARAMETERS = (
    "GM0", "F_IN", "Q_IN", "CORE_NOISE_FACTOR",
    "COIL_L", "COIL_R",
    "C_FIXED", "G_FIXED", "C_BIT0", "C_BIT1", "C_BIT2", "C_BIT3", "G_BIT0", "G_BIT1", "G_BIT2", "G_BIT3",
    "C_MIXER", "C_NODE", "G_NODE",
    "DET_OFFSET", "DET_SLOPE",
    "IREF_NOMINAL", "VB_NOMINAL", "VB_THRESHOLD",
    "TEMP_K",
    "LIN_CODE", "GM0_LIN", "F_IN_LIN", "Q_IN_LIN", "CORE_NOISE_FACTOR_LIN", "C_NODE_LIN", "G_NODE_LIN",
)
INTEGER_PARAMETERS = ("LIN_CODE",)


class SimulationError(MeasureError):
    pass


def _checked(freq, values, name):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape or freq.size < 3:
        raise MeasureError(f"frequency and {name} must be 1-D of equal length, at least 3 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasureError(f"frequency or {name} holds NaN or inf")
    if np.any(freq <= 0):
        raise MeasureError("frequencies must be positive")
    order = np.argsort(freq)
    if np.any(np.diff(freq[order]) == 0):
        raise MeasureError("a frequency appears twice in the sweep")
    return freq[order], values[order]


# PASSIVES
def shunt(freq, admittance, f0):
    """Capacitance Im(Y)/w and conductance Re(Y) of a shunt admittance at f0."""
    freq, admittance = _checked(freq, admittance, "admittance")
    y = admittance_at(freq, admittance, f0)
    return y.imag / (2 * math.pi * f0), y.real


def series(freq, impedance, f0):
    """Inductance Im(Z)/w and resistance Re(Z) of a series impedance at f0."""
    freq, impedance = _checked(freq, impedance, "impedance")
    z = admittance_at(freq, impedance, f0)
    inductance = z.imag / (2 * math.pi * f0)
    if inductance <= 0:
        raise MeasureError(f"reactance at {f0 / 1e9:g} GHz is not inductive ({z.imag:.3g} ohm)")
    return inductance, z.real


def bank_bits(admittances, f0):
    """C0 and G0 of code 0, and each bit's added capacitance and loss from codes 1, 2, 4 and 8.

    admittances maps each of those codes to its complex admittance at f0.
    """
    missing = [code for code in BANK_CODES if code not in admittances]
    if missing:
        raise MeasureError(f"no bank admittance for code {', '.join(map(str, missing))}")
    w = 2 * math.pi * f0
    base = admittances[0]
    result = {"C_FIXED": base.imag / w, "G_FIXED": base.real}
    if result["C_FIXED"] <= 0:
        raise MeasureError("the bank at code 0 is not capacitive")
    for bit in BITS:
        added = admittances[1 << bit] - base
        if added.imag <= 0:
            raise MeasureError(f"bit {bit} adds no capacitance ({added.imag / w * 1e15:.3g} fF)")
        result[f"C_BIT{bit}"] = added.imag / w
        result[f"G_BIT{bit}"] = added.real
    return result


# INPUT NETWORK AND CORE
def series_resonance(freq, gm0, f_in, q_in):
    """|Gm| of a series input resonance, read as a drain current behind a gate capacitance."""
    freq = np.asarray(freq, dtype=float)
    detuning = freq / f_in - f_in / freq
    return gm0 * (f_in / freq) / np.sqrt(1 + (q_in * detuning) ** 2)


def fit_series_resonance(freq, gm):
    """Gm0, F_IN and Q_IN of |Gm| = Gm0 (F_IN/f) / |1 + j Q_IN (f/F_IN - F_IN/f)|.

    With u = f^2 the form gives 1/|Gm|^2 = c0 + c1 u + c2 u^2, which is fitted by least
    squares in GHz. Returns the three and the largest misfit over the sweep in dB.
    """
    freq, gm = _checked(freq, gm, "transconductance")
    magnitude = np.abs(gm)
    if np.any(magnitude <= 0):
        raise MeasureError("transconductance is zero at some frequency")
    c2, c1, c0 = np.polyfit((freq / 1e9) ** 2, 1 / magnitude ** 2, 2)
    if c2 <= 0 or c0 <= 0:
        raise MeasureError("the transconductance has no series resonance (fit coefficients "
                           f"{c0:.3g}, {c1:.3g}, {c2:.3g})")
    f_in = (c0 / c2) ** 0.25 * 1e9
    inverse_square = c1 * (f_in / 1e9) ** 2 + 2 * c0
    if inverse_square <= 0:
        raise MeasureError("the fitted resonance has no real peak transconductance")
    gm0 = 1 / math.sqrt(inverse_square)
    q_in = math.sqrt(c0) * gm0
    misfit = 20 * np.log10(series_resonance(freq, gm0, f_in, q_in) / magnitude)
    worst = float(np.max(np.abs(misfit)))
    if worst > FIT_TOLERANCE_DB:
        raise MeasureError(f"the series resonance misses the transconductance by {worst:.2f} dB")
    return gm0, float(f_in), q_in, worst


def noise_factor(freq, inoise, f0):
    """Noise factor at f0 from the input-referred noise density of the 100 ohm port's EMF."""
    freq, inoise = _checked(freq, np.abs(inoise), "input noise")
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"{f0 / 1e9:g} GHz lies outside the noise sweep")
    return 10 ** (noise_figure_db(float(np.interp(f0, freq, inoise))) / 10)


# DETECTOR AND BIAS
def detector_point(time, reading, side, f0, window, drift_limit):
    """One side's amplitude at f0 and the mean pad reading over the last window of a transient.

    Fails when the reading's mean over the window before differs by more than drift_limit.
    """
    time = np.asarray(time, dtype=float)
    stop = time[-1]
    if stop - time[0] < 2 * window:
        raise MeasureError(f"the record is shorter than two {window * 1e9:g} ns windows")
    late = window_mean(time, reading, stop - window, stop)
    early = window_mean(time, reading, stop - 2 * window, stop - window)
    if abs(late - early) > drift_limit:
        raise MeasureError(f"the detector still moves {abs(late - early) * 1e3:.3f} mV over the last "
                           f"{window * 1e9:g} ns")
    _, amplitude = envelope(time, side, stop - window, f0)
    if amplitude.size == 0:
        raise MeasureError("no whole period of the tone inside the window")
    return float(amplitude.mean()), late


def detector_line(amplitudes, readings):
    """Offset and slope of a least-squares line of the pad reading against one side's amplitude."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != readings.shape or amplitudes.size < 2:
        raise MeasureError("amplitudes and readings must be 1-D of equal length, at least 2 points")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(readings))):
        raise MeasureError("amplitudes or readings hold NaN or inf")
    if np.ptp(amplitudes) <= 0:
        raise MeasureError("the detector needs at least two different amplitudes")
    slope, offset = np.polyfit(amplitudes, readings, 1)
    return float(offset), float(slope)


def diode_threshold(v_nominal, v_quarter):
    """Threshold of a square-law diode from its voltage at a current and at a quarter of it."""
    if not (math.isfinite(v_nominal) and math.isfinite(v_quarter)):
        raise MeasureError("diode voltages must be finite")
    if not 0 < v_quarter < v_nominal:
        raise MeasureError(f"diode voltage {v_quarter:.4f} V at a quarter of the current is not "
                           f"between 0 and {v_nominal:.4f} V")
    return v_nominal - 2 * (v_nominal - v_quarter)


# FILES OF THE BLOCK RUNS
def shunt_file(path, name, f0):
    freq, data = read_sweep(path)
    return shunt(freq, vector(data, name), f0)


def series_file(path, name, f0):
    freq, data = read_sweep(path)
    return series(freq, vector(data, name), f0)


def resonance_file(path, name):
    freq, data = read_sweep(path)
    return fit_series_resonance(freq, vector(data, name))


def noise_file(path, f0):
    freq, data = read_sweep(path)
    return noise_factor(freq, vector(data, "inoise_spectrum"), f0)


def detector_file(path, pairs, f0, window, drift_limit):
    """detector_point of each (reading, side) pair of vector names in one transient file."""
    time, data = read_sweep(path, "time")
    points = []
    for reading, side in pairs:
        try:
            points.append(detector_point(time, real_vector(data, reading), real_vector(data, side), f0,
                                         window, drift_limit))
        except MeasureError as error:
            raise MeasureError(f"{path}: {reading}: {error}") from None
    return points


def level_file(path, name, window):
    """Mean of a vector over the last window of a transient file."""
    time, data = read_sweep(path, "time")
    if time[-1] - time[0] < window:
        raise MeasureError(f"{path}: the record is shorter than {window * 1e9:g} ns")
    return window_mean(time, real_vector(data, name), time[-1] - window, time[-1])


# COMPARISON
def largest_difference(model, transistor):
    """Largest |model - transistor| over the codes that both give, and the first code with it."""
    if set(model) != set(transistor):
        raise MeasureError(f"model codes {sorted(model)} and transistor codes {sorted(transistor)} differ")
    if not model:
        raise MeasureError("no codes to compare")
    values = {code: abs(model[code] - transistor[code]) for code in sorted(model)}
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError("a gain to compare is NaN or inf")
    code = max(values, key=lambda each: (values[each], -each))
    return values[code], code


def worse(values):
    """Name and value of the largest of named figures, the first name on a tie."""
    if not values:
        raise MeasureError("no figures to compare")
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError("a figure to compare is NaN or inf")
    name = max(values, key=lambda each: values[each])
    return name, values[name]


# MODEL RUN
def part_module(parameters, complete=True):
    """SystemVerilog of nemwakelna_part, the model with its parameters set for one part."""
    unknown = sorted(set(parameters) - set(MODEL_PARAMETERS))
    if unknown:
        raise MeasureError(f"unknown model parameter {', '.join(unknown)}")
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    if complete and missing:
        raise MeasureError(f"no value for model parameter {', '.join(missing)}")
    settings = []
    for name in MODEL_PARAMETERS:
        if name in INTEGER_PARAMETERS and name in parameters:
            value = parameters[name]
            if not isinstance(value, int) or isinstance(value, bool):
                raise MeasureError(f"model parameter {name} is {value!r}, not an integer")
            settings.append(f"        .{name}({value})")
        elif name in parameters:
            value = float(parameters[name])
            if not math.isfinite(value):
                raise MeasureError(f"model parameter {name} is {value}")
            settings.append(f"        .{name}({value:.9e})")
    overrides = (" #(\n" + ",\n".join(settings) + "\n    )") if settings else ""
    return "\n".join([
        "// One part's model with its parameters, written by tools/modelfit.py.",
        "`timescale 1ns/1ps",
        "",
        "module nemwakelna_part (",
        "    input  logic       clk,",
        "    input  logic       en,",
        "    input  logic [3:0] trim,",
        "    input  logic [1:0] tsel,",
        "    input  logic       lin,",
        "    input  logic [2:0] lin_trim,",
        "    input  real        iref,",
        "    input  real        emf,",
        "    input  real        freq,",
        "    output real        vout,",
        "    output real        atest,",
        "    output logic       ready",
        ");",
        "",
        f"    nemwakelna_model{overrides} model (",
        "        .clk(clk), .en(en), .trim(trim), .tsel(tsel), .lin(lin), .lin_trim(lin_trim), .iref(iref),",
        "        .emf(emf), .freq(freq),",
        "        .vout(vout), .atest(atest), .ready(ready)",
        "    );",
        "",
        "endmodule",
        "",
    ])


def run_model(work, parameters, settings=None, complete=True):
    """Compile the testbench with one part in Icarus, run it, and return its parsed report.

    settings are values of the testbench's own parameters (IREF, TONE_EMF, and the meter's METER_NOISE,
    METER_SEED, READINGS and NOISE_RUNS, of which a Python int is passed as an integer). Any output of the
    compiler, and any warning or error of the run, fails.
    """
    work = Path(work)
    part = work / "nemwakelna_part.sv"
    part.write_text(part_module(parameters, complete))
    binary = work / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", str(binary)]
    command += [f"-Pmodel_tb.{name}={value}" if isinstance(value, int) else f"-Pmodel_tb.{name}={float(value):.9e}"
                for name, value in (settings or {}).items()]
    command += [str(ROOT / each) for each in MODEL_SOURCES] + [str(part)]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, cwd=work)
    except OSError as error:
        raise SimulationError(f"cannot run iverilog ({error.strerror})") from None
    messages = (compiled.stdout + compiled.stderr).strip()
    (work / "model_compile.log").write_text(messages + "\n")
    if compiled.returncode != 0 or messages:
        raise SimulationError(f"Icarus compile of the model: {messages.splitlines()[0] if messages else ''}"
                              f" (exit {compiled.returncode})")
    try:
        ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work)
    except OSError as error:
        raise SimulationError(f"cannot run vvp ({error.strerror})") from None
    output = ran.stdout + ran.stderr
    (work / "model_run.log").write_text(output)
    flagged = [line for line in output.splitlines() if re.search(r"warning|error", line, re.I)]
    if ran.returncode != 0 or flagged:
        raise SimulationError(f"Icarus run of the model: {flagged[0] if flagged else f'exit {ran.returncode}'}")
    report = parse_report(output)
    runs = int((settings or {}).get("NOISE_RUNS", 0))
    if len(report["noise"]) != runs:
        raise MeasureError(f"model output has {len(report['noise'])} noise runs, {runs} expected")
    mode = {"lin": int((settings or {}).get("LIN", 0)), "lin_trim": int((settings or {}).get("LIN_TRIM", 0))}
    if report["mode"] != mode:
        raise MeasureError(f"model ran in mode {report['mode']}, {mode} expected")
    return report


# REPORT OF THE TESTBENCH
_RECORDS = {
    "tester": ("pass", "code", "fault", "spread_mv"),
    "gain": ("code", "gain_db", "peak_ghz"),
    "model": ("best",),
    "nf": ("code", "nf_db"),
    "detector": ("code", "mv_per_0p1db"),
    "wake": ("case", "release_ns", "wake_ns"),
    "noise": ("run", "pass", "code"),
    "mode": ("lin", "lin_trim"),
    "end": (),
}
_TEXT_FIELDS = ("fault", "case")
_FAULTS = ("none", "vb_low", "vb_high", "flat_detector")
_FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: value {text} is not finite")
    return value


def _code(text, where):
    value = _number(text, where)
    if value != int(value) or int(value) not in CODES:
        raise MeasureError(f"{where}: '{text}' is not a code from 0 to 15")
    return int(value)


def parse_report(text):
    """Records of the model testbench's output, checked for completeness."""
    report = {"gain": {}, "peak": {}, "wake": {}, "noise": []}
    seen = set()
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"model output line {number}"
        if not line.strip() or _FINISH.match(line.strip()):
            continue
        kind, *pairs = line.split()
        if kind not in _RECORDS:
            raise MeasureError(f"{where}: unknown record '{line.strip()}'")
        if "end" in seen:
            raise MeasureError(f"{where}: output after the end record")
        fields = {}
        for pair in pairs:
            name, equals, value = pair.partition("=")
            if not equals or name in fields:
                raise MeasureError(f"{where}: malformed field '{pair}'")
            fields[name] = value
        if tuple(fields) != _RECORDS[kind]:
            raise MeasureError(f"{where}: {kind} record has fields {', '.join(fields) or 'none'}, "
                               f"{', '.join(_RECORDS[kind]) or 'none'} expected")

        if kind == "gain":
            code = _code(fields["code"], where)
            if code in report["gain"]:
                raise MeasureError(f"{where}: code {code} given twice")
            report["gain"][code] = _number(fields["gain_db"], where)
            peak = fields["peak_ghz"]
            report["peak"][code] = None if peak == "none" else _number(peak, where) * 1e9
            continue
        if kind == "noise":
            passed = _number(fields["pass"], where)
            if _number(fields["run"], where) != len(report["noise"]) or passed not in (0, 1):
                raise MeasureError(f"{where}: noise run {fields['run']} out of order or pass {fields['pass']}")
            report["noise"].append({"pass": bool(passed), "code": _code(fields["code"], where)})
            continue
        if kind == "wake":
            if fields["case"] in report["wake"]:
                raise MeasureError(f"{where}: wake case {fields['case']} given twice")
            report["wake"][fields["case"]] = {name: _number(fields[name], where)
                                              for name in ("release_ns", "wake_ns")}
            continue
        if kind in seen:
            raise MeasureError(f"{where}: second {kind} record")
        seen.add(kind)
        if kind == "tester":
            if fields["fault"] not in _FAULTS:
                raise MeasureError(f"{where}: unknown tester fault '{fields['fault']}'")
            passed = _number(fields["pass"], where)
            if passed not in (0, 1):
                raise MeasureError(f"{where}: pass is {fields['pass']}, 0 or 1 expected")
            report["tester"] = {"pass": bool(passed), "code": _code(fields["code"], where),
                                "fault": fields["fault"], "spread_mv": _number(fields["spread_mv"], where)}
        elif kind == "model":
            report["best"] = _code(fields["best"], where)
        elif kind == "mode":
            lin, lin_trim = _number(fields["lin"], where), _number(fields["lin_trim"], where)
            if lin not in (0, 1) or lin_trim not in range(8):
                raise MeasureError(f"{where}: mode lin={fields['lin']} lin_trim={fields['lin_trim']}")
            report["mode"] = {"lin": int(lin), "lin_trim": int(lin_trim)}
        elif kind == "nf":
            report["nf"] = {"code": _code(fields["code"], where), "nf_db": _number(fields["nf_db"], where)}
        elif kind == "detector":
            report["detector"] = {"code": _code(fields["code"], where),
                                  "mv_per_0p1db": _number(fields["mv_per_0p1db"], where)}

    # COMPLETENESS
    missing = [kind for kind in ("tester", "model", "nf", "detector", "mode", "end") if kind not in seen]
    if missing:
        raise MeasureError(f"model output has no {', '.join(missing)} record")
    codes = [code for code in CODES if code not in report["gain"]]
    if codes:
        raise MeasureError(f"model output has no gain for code {', '.join(map(str, codes))}")
    cases = sorted({"early", "late"} - set(report["wake"]))
    if cases or len(report["wake"]) != 2:
        raise MeasureError(f"model output has wake cases {sorted(report['wake'])}, early and late expected")
    return report


# METER NOISE
def picks_near(runs, best, steps):
    """Number of passed trim runs whose code lies within steps of best."""
    if not runs:
        raise MeasureError("no trim runs to count")
    if best not in CODES:
        raise MeasureError(f"best code {best!r} is not a code from 0 to 15")
    for number, each in enumerate(runs):
        if set(each) != {"pass", "code"} or not isinstance(each["pass"], bool) or each["code"] not in CODES:
            raise MeasureError(f"trim run {number} is garbled: {each!r}")
    return sum(1 for each in runs if each["pass"] and abs(each["code"] - best) <= steps)


def readings_needed(within, runs):
    """Fewest readings per code from which every larger count tried keeps all runs within one step, or None."""
    if not within:
        raise MeasureError("no counts of readings were tried")
    for count, hits in within.items():
        if not 0 <= hits <= runs:
            raise MeasureError(f"{hits} of {runs} runs at {count} readings a code")
    counts = sorted(within)
    held = [count for count in counts if all(within[larger] == runs for larger in counts if larger >= count)]
    return held[0] if held else None

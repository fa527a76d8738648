#!/usr/bin/env python3
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from common import (CONTROL, F0, IREF, ROOT, SWEEP, BenchError, environment, flat, held_pins, lin_code_for,
                    lin_levels, reference_lines, run, run_ngspice_at_once, static_controls, trim_search)
from tools.acmeas import CODES, peak, pick_code
from tools.modelfit import (BANK_CODES, bank_bits, detector_file, detector_line, diode_threshold, largest_difference,
                            level_file, noise_file, picks_near, readings_needed, resonance_file, run_model,
                            series_file, shunt_file, worse)
from tools.spicedata import MeasureError, read_sweep, vector
from tools.strapmeas import StrapError, strap_capacitance

DROPPED = ("xbankp", "xbankn")
DETECTOR_AMPLITUDES = (0.03, 0.06, 0.09)
DETECTOR_STOP = 150e-9  # detector levels within 0.1 uV of a 200 ns record at every corner
DETECTOR_WINDOW = 25e-9
DETECTOR_DRIFT = 0.5e-3
MIXER_LOAD = 150e-15
TONE_EMF = 15.905e-3  # V, -35 dBm available from the 100 ohm port
VB_LOW_REFERENCE = IREF / 4
CORE_PARAMETERS = ("GM0", "F_IN", "Q_IN", "CORE_NOISE_FACTOR", "C_NODE", "G_NODE")

# METER NOISE
# trim program runs on fresh meter noise for each count of readings averaged per code
NOISE_RUNS = 50
READING_COUNTS = (1, 2, 4, 8, 16, 32)
METER_NOISE = 30.5e-6  # V rms, one count of the 16-bit meter on 2 V
METER_SEED = 1
USAGE = "usage: model.py [lin | noise]"


def block_head(title, env, *includes):
    lines = [title, f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {each}" for each in includes]
    return lines + ["", "* SUPPLY", "vsup vdd 0 {vdd}", ""]


def bias_instance(name, iref, vb, det, vaux, sel_det="sel_det"):
    """lna_bias with its pins in order, fed by held control and mode pins of the deck."""
    return (f"x{name} {iref} {vb} {det} {vaux} bias_on boost {sel_det} lin_on lin_code0 lin_code1 lin_code2 vdd 0 "
            "lna_bias")


def bias_controls(env):
    """Controls of lna_bias in the block runs: enabled, boost off, detector parked, normal mode."""
    return held_pins(env, {"bias_on": 1, "boost": 0, "sel_det": 0, **lin_levels()})


# PARENT WITHOUT TANK
def core_block(parent_text):
    """The analog part with its banks dropped, as subcircuit nemwakelna_core."""
    statements = []
    for line in parent_text.splitlines():
        if line.startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])
    kept, found = [], set()
    for statement in statements:
        first = statement[0].split()
        name = first[0].lower() if first else ""
        if name in DROPPED:
            found.add(name)
            continue
        kept.extend(statement)
    missing = [name for name in DROPPED if name not in found]
    if missing:
        raise BenchError(f"spice/nemwakelna_analog.spice has no instance {', '.join(missing)} to drop")
    text = "\n".join(kept) + "\n"
    text, count = re.subn(r"^\.subckt\s+nemwakelna_analog\b", ".subckt nemwakelna_core", text, flags=re.M | re.I)
    if count != 1:
        raise BenchError("spice/nemwakelna_analog.spice has no single .subckt nemwakelna_analog line")
    return re.sub(r"^\.ends\s+nemwakelna_analog\b", ".ends nemwakelna_core", text, flags=re.M | re.I)


def coil_value(fixture_text, name):
    for line in fixture_text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == name:
            for field in fields[1:]:
                if field.lower().startswith("l="):
                    return field[2:]
    raise BenchError(f"benches/fixture.spice has no inductance for {name}")


# BLOCK DECKS
def bank_deck(env):
    lines = block_head("* trim bank alone, admittance of codes 0, 1, 2, 4 and 8", env)
    lines += ["* DEVICE UNDER TEST", "xdut out trim0 trim1 trim2 trim3 vb vdd 0 trim_bank", "",
              "* OUT HELD AT VDD",
              "vout_dc out_dc 0 {vdd}",
              "vout_ac out out_dc dc 0 ac 1", "",
              "* BIAS",
              f"iiref 0 iref dc {IREF:g}",
              "rref iref 0 10meg",
              bias_instance("bias", "iref", "vb", "det", "vaux"),
              "* det at vdd, where the park holds it",
              "vdet det vdd 0",
              *bias_controls(env), "",
              "* TRIM PINS",
              *held_pins(env, {f"trim{bit}": 0 for bit in range(4)}), "",
              *CONTROL]
    for code in BANK_CODES:
        lines += [f"alter vctl_trim{bit} dc = {((code >> bit) & 1) * env['vdd']:g}" for bit in range(4)]
        lines += [SWEEP, "let y = -i(vout_ac)", f"wrdata bank_code{code}.txt y"]
    return lines + [".endc", ".end", ""]


def coil_deck(env, inductance):
    lines = block_head("* load coil alone, impedance", env)
    lines += ["* DEVICE UNDER TEST", f"xdut a 0 coil l={inductance}", "vac a 0 dc 0 ac 1", "",
              *CONTROL, SWEEP, "let z = -1 / i(vac)", "wrdata coil.txt z", ".endc", ".end", ""]
    return lines


# STRAPS
# The core block is the analog top's schematic with its blocks extracted one by one, so it
# lacks the straps between them. Their wiring capacitance on the outputs and inputs is read
# from the analog top's flat extraction, less that of the blocks' own nets, and put back to vss.
STRAPS = {
    "rfout_p": [("lna_core", "outp"), ("trim_bank", "out"), ("peak_det", "inp")],
    "rfout_n": [("lna_core", "outn"), ("trim_bank", "out"), ("peak_det", "inn")],
    "g_p": [("lna_core", "inp")],
    "g_n": [("lna_core", "inn")],
}


def strap_lines(env):
    if not flat(env, "nemwakelna_analog", "lna_core"):
        return ["* STRAPS", "* the analog top is its schematic, which holds no straps", ""]
    text = Path(env["netlist"]).read_text()
    try:
        values = {net: strap_capacitance(text, "nemwakelna_analog", net, parts) for net, parts in STRAPS.items()}
    except StrapError as error:
        raise BenchError(f"{env['netlist']}: {error}") from None
    lines = ["* STRAPS"] + [f"cstrap_{net} {net} 0 {value:.4g}" for net, value in values.items()]
    print("straps " + ", ".join(f"{net} {value * 1e15:.2f} fF" for net, value in values.items()))
    return lines + [""]


def core_deck(env, lin_code=None):
    """The core block in the normal mode, or in the linearity mode at lin_code, whose files carry _lin."""
    mode = "" if lin_code is None else "_lin"
    lines = block_head("* core with its input network, detector and mux, no bank, load coils or mixer load",
                       env, env["dir"] / "core_block.spice", ROOT / "benches" / "input_network.spice")
    lines += [
        "* DEVICE UNDER TEST",
        "xdut vdd 0 g_p g_n s_p s_n rfout_p rfout_n iref trim0 trim1 trim2 trim3 atest",
        "+ bias_on boost fc mute sel_det sel_vb lin_on lin_code0 lin_code1 lin_code2 nemwakelna_core",
        "xin rfin_p rfin_n g_p g_n s_p s_n 0 input_network", "",
        "* RF PORT",
        "* 50 ohm a side at 290 K, as in the whole-circuit fixture",
        "vemf emf_p emf_n dc 0 ac 1",
        "rsrc_p emf_p rfin_p 50 temp=16.85",
        "rsrc_n emf_n rfin_n 50 temp=16.85",
        "rdc_p emf_p 0 1g",
        "rdc_n emf_n 0 1g", "",
        "* TESTER PAD",
        "cpad atest 0 2p",
        "rpad atest 0 1meg", "",
        *strap_lines(env),
        *reference_lines(),
        *static_controls(env, 0, lin_code),
        "* OUTPUTS HELD AT VDD",
        "vout_p rfout_p vdd dc 0 ac 0",
        "vout_n rfout_n vdd dc 0 ac 0",
        "* the sensed voltage is the difference of the two output currents",
        "hsense_p sense mid vout_p 1",
        "hsense_n mid 0 vout_n -1", "",
        *CONTROL,
        "* noise first, because plots are numbered across analyses",
        "noise v(sense) vemf lin 11 2.39g 2.49g",
        "setplot noise1",
        f"wrdata core{mode}_noise.txt inoise_spectrum onoise_spectrum",
        SWEEP,
        "let isc_p = -i(vout_p)",
        "let isc_n = -i(vout_n)",
        f"wrdata core{mode}_gm.txt isc_p isc_n",
        "alter @vemf[acmag] = 0",
        "alter @vout_p[acmag] = 0.5",
        "alter @vout_n[acmag] = 0.5",
        "alter @vout_n[acphase] = 180",
        SWEEP,
        "* mean of the two sides' admittance, (-i(vout_p) / 0.5 + i(vout_n) / 0.5) / 2",
        "let y22 = i(vout_n) - i(vout_p)",
        f"wrdata core{mode}_y22.txt y22",
        ".endc", ".end", ""]
    return lines


def detector_deck(env, inductance, index=None):
    """The detector's copy at one of the tone levels, by its index, or with no index the two copies
    that read vb at the pad with no tone, at the nominal and a quarter reference current. The
    reference copies hold their operating point, so a short record gives their level; a tone copy
    needs 150 ns for the detector to settle. Each tone copy is a deck of its own, so the three run
    at once."""
    if index is None:
        title = "* lna_bias, peak detector and test mux alone, vb at the pad"
        copies = [("vb", 0.0, IREF, "vb"), ("vbq", 0.0, VB_LOW_REFERENCE, "vb")]
        stop, step, record = 2 * DETECTOR_WINDOW, 1e-9, "reference.txt"
    else:
        title = "* peak detector and test mux alone, fed by lna_bias"
        copies = [(f"a{index}", DETECTOR_AMPLITUDES[index], IREF, "det")]
        stop, step, record = DETECTOR_STOP, 10e-12, f"detector_a{index}.txt"
    lines = block_head(title, env)
    # each copy's outputs sit at vdd through a load coil, with the tone in series
    for name, amplitude, current, select in copies:
        lines += [
            f"* COPY {name.upper()}",
            f"iiref_{name} 0 iref_{name} dc {current:g}",
            f"rref_{name} iref_{name} 0 10meg",
            bias_instance(f"bias_{name}", f"iref_{name}", f"vb_{name}", f"det_{name}", f"vaux_{name}",
                          f"sel_det_{name}"),
            f"xdet_{name} outp_{name} outn_{name} det_{name} vdd 0 peak_det",
            f"xmux_{name} det_{name} vb_{name} atest_{name} sel_det_{name} sel_vb_{name} vdd 0 test_mux",
            f"cpad_{name} atest_{name} 0 2p",
            f"rpad_{name} atest_{name} 0 1meg",
            f"vtone_p_{name} tone_p_{name} 0 dc {{vdd}} sin({{vdd}} {amplitude:g} 2.44g 0 0 0)",
            f"vtone_n_{name} tone_n_{name} 0 dc {{vdd}} sin({{vdd}} {amplitude:g} 2.44g 0 0 180)",
            f"xll_p_{name} tone_p_{name} outp_{name} coil l={inductance}",
            f"xll_n_{name} tone_n_{name} outn_{name} coil l={inductance}",
            *held_pins(env, {f"sel_det_{name}": select == "det", f"sel_vb_{name}": select == "vb"}),
            ""]
    lines += ["* CONTROLS", *bias_controls(env), "", *CONTROL]
    saved = " ".join(f"v(atest_{name}) v(outp_{name}) v(outn_{name})" for name, *_ in copies)
    lines += [f"save {saved}",
              f"tran {step:g} {stop:g} 0 {step:g}",
              f"wrdata {record} " + " ".join(f"v(atest_{name}) v(outp_{name})" for name, *_ in copies),
              ".endc", ".end", ""]
    return lines


def block_runs(env, lin_code):
    work = env["dir"]
    (work / "core_block.spice").write_text(core_block((ROOT / "spice" / "nemwakelna_analog.spice").read_text()))
    load_coil = coil_value((ROOT / "benches" / "fixture.spice").read_text(), "xllp")
    decks = {
        "bank": bank_deck(env),
        "coil": coil_deck(env, load_coil),
        "core": core_deck(env),
        "core_lin": core_deck(env, lin_code),
        **{f"detector_a{index}": detector_deck(env, load_coil, index) for index in range(len(DETECTOR_AMPLITUDES))},
        "reference": detector_deck(env, load_coil),
    }
    for name, lines in decks.items():
        (work / f"{name}.sp").write_text("\n".join(lines))
    # all at once: the corner's time is its longest deck's
    run_ngspice_at_once([work / f"{name}.sp" for name in decks])


# PARAMETERS FROM THE BLOCK RUNS
def core_parameters(work, mode):
    """Gm, input resonance, output node and noise factor of one core block run."""
    result = {}
    result["GM0"], result["F_IN"], result["Q_IN"], misfit = resonance_file(work / f"core{mode}_gm.txt", "isc_p")
    result["C_NODE"], result["G_NODE"] = shunt_file(work / f"core{mode}_y22.txt", "y22", F0)
    result["CORE_NOISE_FACTOR"] = noise_file(work / f"core{mode}_noise.txt", F0)
    return result, misfit


def parameters(env, lin_code):
    work = env["dir"]
    result = {"C_MIXER": MIXER_LOAD, "IREF_NOMINAL": IREF, "LIN_CODE": lin_code}
    try:
        result["TEMP_K"] = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP is not set to a temperature, run the bench through signoff") from None

    # bank, coil and core
    admittances = {}
    for code in BANK_CODES:
        capacitance, conductance = shunt_file(work / f"bank_code{code}.txt", "y", F0)
        admittances[code] = complex(conductance, 2 * math.pi * F0 * capacitance)
    result.update(bank_bits(admittances, F0))
    result["COIL_L"], result["COIL_R"] = series_file(work / "coil.txt", "z", F0)
    core, misfit = core_parameters(work, "")
    result.update(core)
    core, misfit_lin = core_parameters(work, "_lin")
    result.update({f"{name}_LIN": value for name, value in core.items()})

    # detector and bias
    detector = []
    for index in range(len(DETECTOR_AMPLITUDES)):
        pairs = [(f"v(atest_a{index})", f"v(outp_a{index})")]
        detector += detector_file(work / f"detector_a{index}.txt", pairs, F0, DETECTOR_WINDOW, DETECTOR_DRIFT)
    result["DET_OFFSET"], result["DET_SLOPE"] = detector_line(*zip(*detector))
    path = work / "reference.txt"
    result["VB_NOMINAL"] = level_file(path, "v(atest_vb)", DETECTOR_WINDOW)
    result["VB_THRESHOLD"] = diode_threshold(result["VB_NOMINAL"], level_file(path, "v(atest_vbq)", DETECTOR_WINDOW))
    return result, (misfit, misfit_lin), detector


def transistor_peaks(files):
    peaks = {}
    for code, path in files.items():
        freq, data = read_sweep(path)
        try:
            peaks[code], _ = peak(freq, vector(data, "vout"))
        except MeasureError:
            peaks[code] = None
    return peaks


def ghz(value):
    return "outside the sweep" if value is None else f"{value / 1e9:.4f}"


def fixed(value, digits):
    """value with digits decimals, and no sign on a zero"""
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def noise_study(env, values, transistor_code):
    """Trim runs within one step of the transistors' highest-gain code and on it, out of NOISE_RUNS, by readings
    per code."""
    within, exact = {}, {}
    for count in READING_COUNTS:
        folder = env["dir"] / f"noise_readings{count}"
        folder.mkdir(exist_ok=True)
        report = run_model(folder, values, {"IREF": IREF, "TONE_EMF": TONE_EMF, "METER_NOISE": METER_NOISE,
                                            "METER_SEED": METER_SEED, "READINGS": count,
                                            "NOISE_RUNS": NOISE_RUNS})
        within[count] = picks_near(report["noise"], transistor_code, 1)
        exact[count] = picks_near(report["noise"], transistor_code, 0)
    return within, exact


def meter_noise(env, values):
    """The noise study alone, against the transistors' highest-gain code in the normal mode."""
    _, gains, _ = trim_search(env)
    transistor_code = pick_code(gains)
    within, exact = noise_study(env, values, transistor_code)
    print(f"meter noise {METER_NOISE * 1e6:.1f} uV rms, seed {METER_SEED}, {NOISE_RUNS} runs for each count of "
          f"readings a code; transistor highest-gain code {transistor_code}")
    print(f"transistor_code = {transistor_code}")
    for count in READING_COUNTS:
        print(f"noise_within_one_r{count} = {within[count]}")
        print(f"noise_exact_r{count} = {exact[count]}")
    needed = readings_needed(within, NOISE_RUNS)
    if needed is None:
        print(f"no count of readings up to {READING_COUNTS[-1]} keeps all {NOISE_RUNS} picks within one step")
    else:
        print(f"noise_readings = {needed}")
    return 0


def main(argv):
    if argv not in ([], ["lin"], ["noise"]):
        raise BenchError(f"{USAGE}, not {' '.join(argv)}")
    env = environment()
    lin_code = lin_code_for(env["process"], env["temp"])
    in_mode = argv == ["lin"]
    if argv == ["noise"]:
        block_runs(env, lin_code)
        values, _, _ = parameters(env, lin_code)
        return meter_noise(env, values)
    # the transistors' trim searches run beside the block runs, each its own ngspice
    with ThreadPoolExecutor(max_workers=2) as pool:
        search = pool.submit(trim_search, env, lin_code if in_mode else None)
        normal_search = pool.submit(trim_search, env) if in_mode else None
        block_runs(env, lin_code)
    values, misfits, detector = parameters(env, lin_code)
    mode = {"LIN": 1, "LIN_TRIM": lin_code} if in_mode else {}
    report = run_model(env["dir"], values, {"IREF": IREF, "TONE_EMF": TONE_EMF, **mode})
    _, gains, files = search.result()
    transistor_code = pick_code(gains)
    peaks = transistor_peaks(files)

    # BLOCK PARAMETERS
    print(f"block runs: C0 {values['C_FIXED'] * 1e15:.2f} fF, bits "
          + ", ".join(f"{values[f'C_BIT{bit}'] * 1e15:.2f}" for bit in range(4)) + " fF, bank loss "
          + ", ".join(f"{values[name] * 1e6:.1f}" for name in ("G_FIXED", "G_BIT0", "G_BIT1", "G_BIT2", "G_BIT3"))
          + " uS")
    print(f"block runs: coil {values['COIL_L'] * 1e9:.4f} nH and {values['COIL_R']:.3f} ohm")
    for suffix, misfit, name in (("", misfits[0], "normal mode"), ("_LIN", misfits[1], f"lin_trim {lin_code}")):
        print(f"block runs, {name}: Gm0 {values['GM0' + suffix] * 1e3:.3f} mS, F_IN "
              f"{values['F_IN' + suffix] / 1e9:.4f} GHz, Q_IN {values['Q_IN' + suffix]:.3f} (fit within "
              f"{misfit:.3f} dB), core noise factor {values['CORE_NOISE_FACTOR' + suffix]:.4f}, output node "
              f"{values['C_NODE' + suffix] * 1e15:.2f} fF and {values['G_NODE' + suffix] * 1e6:.1f} uS")
    print("block runs: detector " + ", ".join(f"{reading:.5f} V at {amplitude * 1e3:.2f} mV" for amplitude, reading
                                              in detector)
          + f", line {values['DET_OFFSET']:.5f} V + {values['DET_SLOPE']:.4f} x amplitude; vb "
          f"{values['VB_NOMINAL']:.4f} V, threshold {values['VB_THRESHOLD']:.4f} V")

    # CODES SIDE BY SIDE
    print("code  model dB  transistor dB  model peak GHz  transistor peak GHz")
    for code in CODES:
        print(f"{code:4d}  {report['gain'][code]:8.3f}  {gains[code]:13.3f}  {ghz(report['peak'][code]):>14}  "
              f"{ghz(peaks[code]):>19}")

    # FIGURES
    gain_err, worst_code = largest_difference(report["gain"], gains)
    tester = report["tester"]
    if tester["pass"]:
        pick_err = abs(tester["code"] - transistor_code)
        print(f"tester picks code {tester['code']}, detector spread {tester['spread_mv']:.3f} mV; "
              f"transistor highest-gain code {transistor_code}")
        print(f"tester_code = {tester['code']}")
    else:
        pick_err = len(CODES)
        print(f"tester fails the part: {tester['fault']} (detector spread {tester['spread_mv']:.3f} mV); "
              f"transistor highest-gain code {transistor_code}")
    early, late = (report["wake"][name]["wake_ns"] for name in ("early", "late"))
    _, wake = worse({"early": early, "late": late})
    print(f"transistor_code = {transistor_code}")
    print(f"model_best_code = {report['best']}")
    print(f"gain_err_db = {gain_err:.3f}")
    print(f"gain_err_code = {worst_code}")
    print(f"pick_err_steps = {pick_err}")
    print(f"wake_early_ns = {early:.2f}")
    print(f"wake_late_ns = {late:.2f}")
    print(f"wake_ns = {wake:.2f}")
    print(f"nf_db = {report['nf']['nf_db']:.3f}")
    print(f"det_mv_per_0p1db = {fixed(report['detector']['mv_per_0p1db'], 4)}")

    # LINEARITY MODE: THE TRIMMED CODE OF BOTH MODES
    if in_mode:
        normal_code, _, _ = normal_search.result()
        if peaks[transistor_code] is None:
            raise BenchError(f"the mode's gain at code {transistor_code} has no peak inside the sweep")
        print(f"lin_code = {lin_code}")
        print(f"trim_code = {normal_code}")
        print(f"trim_code_lin = {transistor_code}")
        print(f"trim_code_moved = {abs(transistor_code - normal_code)}")
        print(f"peak_lin_ghz = {peaks[transistor_code] / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    run(lambda: main(sys.argv[1:]))

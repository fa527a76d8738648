import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.acmeas import CODES, gain_db_at, pick_code  # noqa: E402
from tools.spicedata import MeasureError, expect_scale, read_wrdata, vector  # noqa: E402

F0 = 2.44e9
MID_CODE = 7
IREF = 50e-6
SWEEP = "ac lin 451 2.0g 2.9g"
STATIC_LOW = ("boost", "fc", "mute", "sel_vb")
LIN_CODES = range(8)

# LINEARITY MODE CODES
# The lin_trim code that the datasheet gives for each process corner, by temperature: a
# list of (highest temperature in C, code), coldest first. The default code is the one
# that the SoC uses where it knows neither.
LIN_CODE_DEFAULT = 5
LIN_CODE_BY_PROCESS = {
    "tt": [(125, 5)],
    "ss": [(27, 7), (125, 6)],
    "ff": [(125, 5)],
}


# one thread a run, because signoff runs the corners side by side
CONTROL = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


class BenchError(RuntimeError):
    pass


def run(main):
    """Exit with main's status, or 1 with the message of a failed simulation or measurement."""
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def environment():
    """Corner settings that signoff passes to a command bench."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "process": os.environ["SIGNOFF_PROCESS"],
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set, run the bench through signoff") from None


def flat(env, cell, child):
    """Whether the cells hold cell as one flat extraction, or as its schematic with child
    among its instances."""
    text = Path(env["netlist"]).read_text()
    start = re.search(rf"^\.subckt\s+{cell}\s", text, flags=re.M | re.I)
    if start is None:
        raise BenchError(f"{env['netlist']} holds no subcircuit {cell}")
    end = re.search(r"^\.ends\b", text[start.end():], flags=re.M | re.I)
    if end is None:
        raise BenchError(f"{env['netlist']}: subcircuit {cell} has no .ends")
    body = text[start.end():start.end() + end.start()]
    return re.search(rf"^x\S*\s(.*\s)?{child}\s*$", body, flags=re.M | re.I) is None


def inner(env, path, macro=False):
    """A node inside the fixture's xdut, given as its path through the schematic's instances
    (xcore.gp in the analog top, xanalog.xcore.gp in the macro): the path itself under the
    schematic, and its levels joined with '_' under the flat extraction, which keeps net names."""
    cell, child = ("nemwakelna", "nemwakelna_analog") if macro else ("nemwakelna_analog", "lna_core")
    return "xdut." + (path.replace(".", "_") if flat(env, cell, child) else path)


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def fixture(env, macro=False):
    """The common fixture around the analog top, or around the macro with its sequencer, or a
    copy in the run's folder whose source coil takes its coupling from SIGNOFF_LS_K (signoff
    sim --at ls_k=K), to record the rows over the coil's range."""
    path = ROOT / "benches" / ("fixture_macro.spice" if macro else "fixture.spice")
    coupling = os.environ.get("SIGNOFF_LS_K")
    if coupling is None:
        return path
    try:
        value = float(coupling)
    except ValueError:
        raise BenchError(f"SIGNOFF_LS_K is {coupling!r}, not a number") from None
    if not 0 < value < 1:
        raise BenchError(f"the coil's coupling must lie between 0 and 1, not {value:g}")
    text, count = re.subn(r"(\binput_network)\s*$", rf"\1 ls_k={value:g}", path.read_text(), flags=re.M)
    if count != 1:
        raise BenchError(f"{path} has no single input_network instance line")
    copy = env["dir"] / "fixture_ls_k.spice"
    copy.write_text(text)
    return copy


def deck_head(title, env, macro=False):
    """Title, models, cells and the common fixture of every command deck."""
    return [
        title,
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT}/benches/input_network.spice",
        f".include {fixture(env, macro)}",
        "",
        "* SUPPLY",
        "vsup vdd 0 {vdd}",
        "",
    ]


def reference_lines():
    """The SoC's reference current into iref, with its source impedance."""
    return [
        "* REFERENCE CURRENT",
        f"iiref 0 iref dc {IREF:g}",
        "rref iref 0 10meg",
        "",
    ]


def held_pins(env, levels):
    """Pins held at logic levels from DC sources through 1 kOhm."""
    lines = []
    for pin, level in levels.items():
        lines.append(f"vctl_{pin} ctl_{pin} 0 dc {level * env['vdd']:g}")
        lines.append(f"rctl_{pin} ctl_{pin} {pin} 1k")
    return lines


def trim_levels(code):
    return {f"trim{bit}": value for bit, value in enumerate(bits(code))}


def lin_levels(lin_code=None, mode="lin_on", code="lin_code"):
    """Mode pin levels: the linearity mode at lin_code, or the normal mode for None. The
    names default to the macro's pins; the sequencer's are lin and lin_trim."""
    if lin_code is None:
        return {mode: 0, **{f"{code}{bit}": 0 for bit in range(3)}}
    if lin_code not in LIN_CODES:
        raise BenchError(f"lin_code {lin_code} is not one of 0 to 7")
    return {mode: 1, **{f"{code}{bit}": (lin_code >> bit) & 1 for bit in range(3)}}


def lin_code_for(process, temp):
    """The datasheet's lin_trim code for a process corner at a temperature."""
    if process not in LIN_CODE_BY_PROCESS:
        raise BenchError(f"no lin_trim code is given for process {process}")
    for highest, code in LIN_CODE_BY_PROCESS[process]:
        if temp <= highest:
            return code
    raise BenchError(f"no lin_trim code is given for process {process} at {temp:g} C")


def static_controls(env, code, lin_code=None, detector=False):
    """Control, mode and trim pins held through 1 kOhm, stage enabled, the detector parked
    as the SoC runs it or, with detector, read as the tester trims."""
    levels = {"bias_on": 1, **{name: 0 for name in STATIC_LOW}, "sel_det": int(detector), **lin_levels(lin_code),
              **trim_levels(code)}
    return ["* STATIC CONTROLS", *held_pins(env, levels), ""]


def alter_code(env, code):
    return [f"alter vctl_trim{bit} dc = {value * env['vdd']:g}" for bit, value in enumerate(bits(code))]


def run_ngspice(deck_path, log_path):
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                            capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith(("error", "fatal"))
              or "simulation(s) aborted" in line or "unable to open" in line.lower()]
    if result.returncode != 0 or failed:
        raise BenchError(f"ngspice failed on {deck_path.name}, see {log_path}: "
                         + (failed[0] if failed else f"exit {result.returncode}"))


def run_ngspice_at_once(deck_paths):
    """run_ngspice on independent decks at the same time, one single-threaded ngspice each, with
    each log beside its deck; waits for all, then raises the first failure in the given order."""
    with ThreadPoolExecutor(max_workers=len(deck_paths)) as pool:
        runs = [pool.submit(run_ngspice, deck, deck.with_suffix(".log")) for deck in deck_paths]
    for each in runs:
        each.result()


def small_signal_head(title, env, code, lin_code=None, detector=False):
    """Deck up to its control section, with a 1 V AC EMF and the stage enabled at a code and mode."""
    lines = deck_head(title, env)
    lines += ["* SOURCE", "vemf emf_p emf_n dc 0 ac 1", ""]
    lines += reference_lines()
    lines += static_controls(env, code, lin_code, detector)
    return lines


def trim_search(env, lin_code=None, detector=False):
    """Gain of all 16 codes at 2.44 GHz in one ngspice run, and the code with the highest.

    Returns the picked code, the gains by code, and the sweep file of each code. With a
    lin_code the search runs in the linearity mode, and with detector the detector is read
    as the tester reads it; the files carry the mode's and the detector's names.
    """
    work = env["dir"]
    mode = ("" if lin_code is None else "_lin") + ("_det" if detector else "")
    lines = small_signal_head("* trim search, 16 codes", env, 0, lin_code, detector)
    lines += CONTROL
    files = {}
    for code in CODES:
        files[code] = work / f"trim{mode}_code{code}.txt"
        lines += alter_code(env, code)
        lines += [SWEEP,
                  "let vout = v(rfout_p) - v(rfout_n)",
                  "let vin = v(rfin_p) - v(rfin_n)",
                  f"wrdata {files[code].name} vout vin"]
    lines += [".endc", ".end", ""]
    deck = work / f"trim_search{mode}.sp"
    deck.write_text("\n".join(lines))
    run_ngspice(deck, work / f"trim_search{mode}.log")

    gains = {}
    for code, path in files.items():
        scale_name, freq, data = read_wrdata(path)
        expect_scale(path, scale_name, "frequency")
        gains[code] = gain_db_at(freq, vector(data, "vout"), F0)
    return pick_code(gains), gains, files

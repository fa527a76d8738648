#!/usr/bin/env python3
import sys

from common import (CONTROL, F0, IREF, ROOT, BenchError, deck_head, environment, held_pins, inner, lin_code_for,
                    lin_levels, run, run_ngspice_at_once, trim_levels, trim_search)
from tools.wakemeas import measure_wake, worse

CLOCK_PERIOD = 31.25e-9
FIRST_EDGE = 50e-9
CASES = {"early": -1e-9, "late": 1e-9}
EMF_PEAK = 5e-3
REFERENCE_SETTLE = 60e-9
# Wake ends by 176 ns at every corner, and the settled window is the last 40 ns. Cut from 320 ns
# on the records of a whole CI run, 280 ns moved no wake time and no gate error by over 0.06 mV.
RECORD_AFTER_ENABLE = 280e-9
EDGE = 100e-12
SEQUENCER = ROOT / "build" / "wake_seq.vvp"
MAIN_GATES = {"vgp": "xanalog.xcore.gp", "vgn": "xanalog.xcore.gn"}
AUX_GATES = {"vgauxp": "xanalog.xcore.gauxp", "vgauxn": "xanalog.xcore.gauxn"}
MODE_PINS = ("lin_on", "lin_code0", "lin_code1", "lin_code2")


def held_mode_check(env, lin_code):
    """Control lines that fail the run unless the macro's mode pins end at the sequencer's held levels."""
    lines = []
    for pin, level in lin_levels(lin_code).items():
        lines += [f"let {pin}_end = v(xdut.{pin})[length(time) - 1]",
                  f"if abs({pin}_end - {level * env['vdd']:g}) > {0.1 * env['vdd']:g}",
                  f'  echo "Error: {pin} ends at $&{pin}_end V, not at logic {level}"',
                  "end"]
    return lines


def transient_deck(env, code, t_en, name, lin_code=None):
    stop = t_en + RECORD_AFTER_ENABLE
    gates = {vector: f"v({inner(env, path, macro=True)})"
             for vector, path in {**MAIN_GATES, **({} if lin_code is None else AUX_GATES)}.items()}
    mode = "" if lin_code is None else "_lin"
    lines = deck_head(f"* wake transient, {name} enable, the macro with its sequencer", env, macro=True)
    lines += [
        "* SOURCE",
        f"vemf emf_p emf_n dc 0 sin(0 {EMF_PEAK:g} {F0:g})",
        "",
        "* REFERENCE CURRENT",
        "* the reference starts with en and is valid by its latest allowed time",
        f"iiref 0 refsrc pwl(0 0 {t_en:g} 0 {t_en + REFERENCE_SETTLE:g} {IREF:g})",
        "rref refsrc 0 10meg",
        "vmref refsrc iref 0",
        "",
        "* CLOCK AND ENABLE",
        f"vclk clk 0 pulse(0 {{vdd}} {FIRST_EDGE - CLOCK_PERIOD:g} {EDGE:g} {EDGE:g} "
        f"{CLOCK_PERIOD / 2 - EDGE:g} {CLOCK_PERIOD:g})",
        f"ven en 0 pwl(0 0 {t_en:g} 0 {t_en + EDGE:g} {{vdd}})",
        "vtsel0 tsel0 0 0",
        "vtsel1 tsel1 0 0",
        "",
        "* TRIM CODE AND MODE",
        "* lin and lin_trim are static from time zero, so the sequencer holds them from en on",
        *held_pins(env, {**trim_levels(code), **lin_levels(lin_code, "lin", "lin_trim")}),
        "",
        *CONTROL,
        "save v(rfout_p) v(rfout_n) i(vsup) i(vmref) v(ready) " + " ".join(gates.values())
        + "".join(f" v(xdut.{pin})" for pin in MODE_PINS),
        f"tran 20p {stop:g} 0 20p",
        *held_mode_check(env, lin_code),
        "let vod = v(rfout_p) - v(rfout_n)",
        "let idd = -i(vsup)",
        "let iref = i(vmref)",
        "let ready = v(ready)",
        *[f"let {vector} = {node}" for vector, node in gates.items()],
        f"wrdata wake{mode}_{name}.txt vod idd iref ready {' '.join(gates)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main(argv):
    if argv not in ([], ["lin"], ["late"]):
        raise BenchError(f"usage: wake.py [lin | late], not {' '.join(argv)}")
    env = environment()
    lin_code = lin_code_for(env["process"], env["temp"]) if argv == ["lin"] else None
    mode = "" if lin_code is None else "_lin"
    code, _, _ = trim_search(env, lin_code)
    cases = {"late": CASES["late"]} if argv == ["late"] else CASES

    # the enable phases are independent transients, one single-threaded ngspice each, run at once
    for name, offset in cases.items():
        deck = env["dir"] / f"wake{mode}_{name}.sp"
        deck.write_text(transient_deck(env, code, FIRST_EDGE + offset, name, lin_code))
    run_ngspice_at_once([env["dir"] / f"wake{mode}_{name}.sp" for name in cases])
    results = {}
    for name, offset in cases.items():
        results[name] = measure_wake(env["dir"] / f"wake{mode}_{name}.txt", FIRST_EDGE + offset, EMF_PEAK, env["vdd"],
                                     F0, aux=lin_code is not None)

    for name, result in results.items():
        print(f"{name} enable: release {result['release_ns']:.1f} ns, wake {result['wake_ns']:.1f} ns, "
              f"gate error {result['gate_error_mv']:.2f} mV, gain {result['gain_db']:.2f} dB")
        print(f"wake_{name}_ns = {result['wake_ns']:.2f}")
        print(f"gate_error_{name}_mv = {result['gate_error_mv']:.3f}")
        if lin_code is not None:
            print(f"aux_gate_error_{name}_mv = {result['aux_gate_error_mv']:.3f}")
    worst = worse(results["early"], results["late"]) if len(results) == 2 else results["late"]
    if lin_code is not None:
        print(f"lin_code = {lin_code}")
        print(f"aux_gate_error_mv = {worst['aux_gate_error_mv']:.3f}")
    print(f"trim_code = {code}")
    print(f"wake_ns = {worst['wake_ns']:.2f}")
    print(f"gain_db = {worst['gain_db']:.3f}")
    print(f"power_mw = {worst['power_mw']:.3f}")
    return 0


if __name__ == "__main__":
    run(lambda: main(sys.argv[1:]))

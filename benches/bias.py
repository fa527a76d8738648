#!/usr/bin/env python3
import argparse
import re
import shutil

from common import (CONTROL, IREF, LIN_CODES, ROOT, BenchError, environment, fixture, lin_code_for, lin_levels, run,
                    run_ngspice, trim_levels)
from tools.biasmeas import impedance_file, phase_margin, read_loop, rising_edge, settle_time, worst
from tools.spicedata import expect_scale, read_wrdata, real_vector
from wake import CLOCK_PERIOD, CASES, EDGE, FIRST_EDGE, REFERENCE_SETTLE, SEQUENCER

LOOP_SWEEP = "ac dec 40 10k 10g"
Z_SWEEP = "ac lin 50 1meg 50meg"
Z_POINTS = (1e6, 10e6, 50e6)
LEAST_LOOP_GAIN = 3
TRIM_CODE = 7
SETTLE_BAND = 1e-3
SETTLED_WINDOW = 40e-9
STARTUP_RECORD = 450e-9

# LOOPS
# Each loop is broken at the gate of its amplifier's sense device, where the reference drain
# drives it: a 0 V probe runs from the drain (the return side) to the gate, and a current
# source injects into the drain. Devices are found by their nets, because the extracted
# lna_bias renumbers them: the sense device is the nfet whose gate is the reference drain and
# whose drain is the amplifier's mirror node.
LOOPS = {"vb": ("nfet", "iref", "vbm"), "vaux": ("nfet", "xdrain", "axm")}

# STATES
# settled: the stage running; fc: fast-charge with the boost, as the wake starts; fc_late:
# fast-charge after the boost is removed, the two cycles before release. The vb loop is run in
# both modes, because in the normal mode the auxiliary MIMs load the gate nodes to vss.
STATES = {
    "settled": {"boost": 0, "fc": 0, "mute": 0},
    "fc": {"boost": 1, "fc": 1, "mute": 1},
    "fc_late": {"boost": 0, "fc": 1, "mute": 1},
}
MODES = {"vb": ("normal", "lin"), "vaux": ("lin",)}

# AMPLIFIER SUPPLIES
# the pfets whose sources are metered in the copy, by amplifier: the vb and vaux amplifiers'
# mirrors (gates on vbm and axm) and the copy's supply switch (gate lin_off, drain cs)
SUPPLIED = {"vb": ("pfet", "vbm", None), "vaux": ("pfet", "axm", None), "copy": ("pfet", "lin_off", "cs")}


def statements(text):
    """The lines of a netlist, with continuation lines joined to their first line."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuit(text, name):
    """One subcircuit's statements from a netlist."""
    lines = statements(text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} subcircuits {name}, not one")
    for index in range(starts[0], len(lines)):
        if re.match(rf"\.ends\b", lines[index], re.I):
            return lines[starts[0]:index + 1]
    raise BenchError(f"subcircuit {name} has no .ends")


def matching(lines, kind, gate, other):
    """Indices of the MOSFETs of one kind (nfet or pfet) whose gate is on the net gate and, if
    other is given, whose source or drain is on the net other."""
    found = []
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 6 or fields[0][0].lower() != "x" or f"__{kind}_" not in fields[5].lower():
            continue
        if fields[2] == gate and (other is None or other in (fields[1], fields[3])):
            found.append(index)
    if not found:
        joined = "" if other is None else f" and a source or drain on {other}"
        raise BenchError(f"lna_bias has no {kind} with its gate on {gate}{joined}")
    return found


def rewire(lines, selection, terminal, node):
    """The statements with one terminal of the selected devices moved to another node; terminal
    is 2 for the gate, or "vdd" for whichever of source and drain is on vdd."""
    kind, gate, other = selection
    result = list(lines)
    for index in matching(lines, kind, gate, other):
        fields = result[index].split()
        if terminal == "vdd":
            places = [place for place in (1, 3) if fields[place] == "vdd"]
            if len(places) != 1:
                raise BenchError(f"{fields[0]} of lna_bias has {len(places)} channel ends on vdd, not one")
            fields[places[0]] = node
        else:
            fields[terminal] = node
        result[index] = " ".join(fields)
    return result


def bias_copy(netlist_text, loop):
    """lna_bias as lna_bias_probe: broken at one loop's probe (or none), with its supplies metered."""
    lines = subcircuit(netlist_text, "lna_bias")
    lines[0] = re.sub(r"^\.subckt\s+lna_bias\b", ".subckt lna_bias_probe", lines[0], flags=re.I)
    lines[-1] = ".ends lna_bias_probe"
    extra = []
    for amplifier, selection in SUPPLIED.items():
        lines = rewire(lines, selection, "vdd", f"vdd_{amplifier}")
        extra.append(f"vmeter_{amplifier} vdd vdd_{amplifier} 0")
    if loop is not None:
        selection = LOOPS[loop]
        node = selection[1]
        lines = rewire(lines, selection, 2, f"{node}_probe")
        extra += [f"vprobe {node} {node}_probe dc 0 ac {{probe_v}}", f"iprobe 0 {node} dc 0 ac {{probe_i}}"]
    return "\n".join(lines[:-1] + extra + lines[-1:]) + "\n"


def parent_copy():
    """The analog part as nemwakelna_probe, with lna_bias_probe and with vb and vaux as pins."""
    text = (ROOT / "spice" / "nemwakelna_analog.spice").read_text()
    text, count = re.subn(r"^\.subckt\s+nemwakelna_analog\s", ".subckt nemwakelna_probe vb vaux ", text, flags=re.M)
    if count != 1:
        raise BenchError("spice/nemwakelna_analog.spice has no single .subckt nemwakelna_analog line")
    text = re.sub(r"^\.ends\s+nemwakelna_analog\b", ".ends nemwakelna_probe", text, flags=re.M)
    text, count = re.subn(r"^(xbias\s.*\s)lna_bias\s*$", r"\1lna_bias_probe", text, flags=re.M)
    if count != 1:
        raise BenchError("spice/nemwakelna_analog.spice has no single lna_bias instance xbias")
    return text


def fixture_copy(env):
    text = fixture(env).read_text()
    text, count = re.subn(r"^(xdut\s)", r"\1vb vaux ", text, flags=re.M)
    text, found = re.subn(r"\bnemwakelna_analog\b(?=[^\n]*$)", "nemwakelna_probe", text, count=1, flags=re.M)
    if count != 1 or not found:
        raise BenchError("the fixture has no single nemwakelna instance xdut")
    return text


def head(env, title, loop):
    work = env["dir"]
    name = "none" if loop is None else loop
    (work / f"bias_probe_{name}.spice").write_text(bias_copy(open(env["netlist"]).read(), loop))
    (work / "parent_probe.spice").write_text(parent_copy())
    (work / "fixture_probe.spice").write_text(fixture_copy(env))
    return [title, f".include {env['header']}", f".include {env['netlist']}",
            f".include bias_probe_{name}.spice", ".include parent_probe.spice",
            f".include {ROOT}/benches/input_network.spice", ".include fixture_probe.spice", "",
            "* SUPPLY", "vsup vdd 0 {vdd}", "",
            "* REFERENCE CURRENT", f"iiref 0 iref dc {IREF:g}", "rref iref 0 10meg", "",
            "* PORT", "vemf emf_p emf_n dc 0", ""]


def parameter_pins(env, levels):
    """Pins held through 1 kOhm from sources whose levels are parameters, so alterparam sets them."""
    lines = [".param " + " ".join(f"level_{pin}={value * env['vdd']:g}" for pin, value in levels.items())]
    for pin in levels:
        lines += [f"vctl_{pin} ctl_{pin} 0 dc {{level_{pin}}}", f"rctl_{pin} ctl_{pin} {pin} 1k"]
    return lines


def state_levels(state, lin_code):
    return {"bias_on": 1, **STATES[state], "sel_det": 0, "sel_vb": 0, **lin_levels(lin_code), **trim_levels(TRIM_CODE)}


def set_levels(env, levels):
    return [f"alterparam level_{pin} = {value * env['vdd']:g}" for pin, value in levels.items()]


# OPERATING POINT AND IMPEDANCE
def impedance_deck(env, lin_code):
    lines = head(env, "* bias nodes: operating point, vaux at every code and impedance at 1 to 50 MHz", None)
    lines += ["* INJECTION", "iinj_vb 0 vb dc 0 ac 0", "iinj_vaux 0 vaux dc 0 ac 0", ".param probe_v=0 probe_i=0", ""]
    lines += parameter_pins(env, state_levels("settled", None))
    lines += CONTROL
    meters = "print " + " ".join(f"i(v.xdut.xbias.vmeter_{name})" for name in SUPPLIED)
    lines += ["op", "print v(vb) v(iref) @r.xin.xls.rloss_a[i] @r.xin.xls.rloss_b[i]", meters]
    lines += ["alter iinj_vb acmag = 1", Z_SWEEP, "let zv = v(vb)", "wrdata z_vb_normal.txt zv"]
    for code in LIN_CODES:
        lines += set_levels(env, lin_levels(code)) + ["reset", "op", f"echo code {code}", "print v(vb) v(vaux)"]
    lines += set_levels(env, lin_levels(lin_code)) + ["reset", "op", meters]
    lines += ["alter iinj_vb acmag = 1", Z_SWEEP, "let zv = v(vb)", "wrdata z_vb_lin.txt zv",
              "alter iinj_vb acmag = 0", "alter iinj_vaux acmag = 1", Z_SWEEP, "let zv = v(vaux)",
              "wrdata z_vaux_lin.txt zv", ".endc", ".end", ""]
    return lines


def loop_deck(env, loop, lin_code):
    node = LOOPS[loop][1]
    node_name = "iref" if node == "iref" else f"xdut.xbias.{node}"
    lines = head(env, f"* {loop} amplifier loop gain by double injection at its sense device's gate", loop)
    lines += [".param probe_v=0 probe_i=0", ""]
    lines += parameter_pins(env, state_levels("settled", None))
    lines += CONTROL
    files = {}
    for mode in MODES[loop]:
        for state in STATES:
            tag = f"{loop}_{mode}_{state}"
            files[(mode, state)] = (f"loop_{tag}_v.txt", f"loop_{tag}_i.txt")
            lines += set_levels(env, state_levels(state, None if mode == "normal" else lin_code))
            lines += ["alterparam probe_v = 1", "alterparam probe_i = 0", "reset", LOOP_SWEEP,
                      f"let vx = v({node_name})", f"wrdata {files[(mode, state)][0]} vx",
                      "alterparam probe_v = 0", "alterparam probe_i = 1", "reset", LOOP_SWEEP,
                      f"let ip = v.xdut.xbias.vprobe#branch", f"wrdata {files[(mode, state)][1]} ip"]
    return lines + [".endc", ".end", ""], files


def printed(log, name, count=1):
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, flags=re.M)
    if len(values) < count:
        raise BenchError(f"the run printed {name} {len(values)} times, {count} are needed")
    try:
        return [float(value) for value in values]
    except ValueError:
        raise BenchError(f"{name} is printed as {values}, not a number") from None


def ac_bench(env):
    work = env["dir"]
    lin_code = lin_code_for(env["process"], env["temp"])

    # OPERATING POINT, CODES, IMPEDANCE
    deck = work / "bias_impedance.sp"
    deck.write_text("\n".join(impedance_deck(env, lin_code)))
    run_ngspice(deck, work / "bias_impedance.log")
    log = (work / "bias_impedance.log").read_text()
    vb, = printed(log, "v(vb)")[:1]
    drain, = printed(log, "v(iref)")
    pair_a, = printed(log, "@r.xin.xls.rloss_a[i]")
    pair_b, = printed(log, "@r.xin.xls.rloss_b[i]")
    supplies = {name: printed(log, f"i(v.xdut.xbias.vmeter_{name})", 2) for name in SUPPLIED}
    vaux = printed(log, "v(vaux)", len(LIN_CODES))
    codes_vb = printed(log, "v(vb)", len(LIN_CODES) + 1)[1:]

    print(f"normal mode: vb {vb:.4f} V, reference drain {drain:.4f} V, pair {pair_a * 1e3:.4f} and "
          f"{-pair_b * 1e3:.4f} mA a side")
    print(f"pair_ma = {pair_a * 1e3:.4f}")
    print(f"pair_ratio = {pair_a / IREF:.3f}")
    print(f"vb_v = {vb:.4f}")
    print(f"drain_offset_mv = {(drain - vb) * 1e3:.2f}")
    for name, (normal, lin) in supplies.items():
        print(f"supply_{name}_normal_ua = {normal * 1e6:.2f}")
        print(f"supply_{name}_lin_ua = {lin * 1e6:.2f}")
    for code, (level, reference) in enumerate(zip(vaux, codes_vb)):
        print(f"vaux_code{code}_v = {level:.4f}")
        print(f"offset_code{code}_mv = {(reference - level) * 1e3:.2f}")
    for name in ("vb_normal", "vb_lin", "vaux_lin"):
        values = impedance_file(work / f"z_{name}.txt", "zv", Z_POINTS)
        node = name.split("_")[0] + ("_normal" if name == "vb_normal" else "")
        for at in Z_POINTS:
            print(f"z_{node}_{at / 1e6:g}mhz_ohm = {values[at]:.1f}")

    # LOOP GAINS
    margins = {}
    for loop in LOOPS:
        lines, files = loop_deck(env, loop, lin_code)
        deck = work / f"bias_loop_{loop}.sp"
        deck.write_text("\n".join(lines))
        run_ngspice(deck, work / f"bias_loop_{loop}.log")
        for (mode, state), (voltage, current) in files.items():
            freq, gain = read_loop(work / voltage, work / current)
            margin, at, dc = phase_margin(freq, gain)
            if state == "settled" and dc < LEAST_LOOP_GAIN:
                raise BenchError(f"the {loop} loop's gain is {dc:.3g} in the {mode} mode, settled: the probe "
                                 "has not found the loop, or the amplifier runs at one of its limits")
            if margin is None:
                print(f"{loop} {mode} {state}: loop gain {dc:.2f}, under 1 at every frequency")
                margin = 180.0
            else:
                print(f"{loop} {mode} {state}: loop gain {dc:.2f}, unity at {at / 1e6:.1f} MHz, "
                      f"phase margin {margin:.1f} degrees")
            margins.setdefault((loop, state), {})[mode] = margin
    for (loop, state), by_mode in margins.items():
        mode, margin = worst(by_mode, larger_is_worse=False)
        print(f"pm_{loop}_{state}_deg = {margin:.1f}")
    print(f"lin_code = {lin_code}")
    return 0


# START-UP
def startup_deck(env, case, t_en, lin_code):
    """A wake from power-down with no tone, through the sequencer ('early', 'late') or with the
    amplifiers alone ('alone': bias_on at enable, no boost or fast-charge)."""
    stop = t_en + STARTUP_RECORD
    lines = [f"* bias start-up from power-down, {case} enable", f".include {env['header']}",
             f".include {env['netlist']}", f".include {ROOT}/spice/nemwakelna_analog.spice",
             f".include {ROOT}/benches/input_network.spice", f".include {fixture(env)}",
             "", "* SUPPLY", "vsup vdd 0 {vdd}", "",
             "vemf emf_p emf_n dc 0", "",
             "* REFERENCE CURRENT",
             "* the reference starts with en and is valid by its latest allowed time",
             f"iiref 0 refsrc pwl(0 0 {t_en:g} 0 {t_en + REFERENCE_SETTLE:g} {IREF:g})",
             "rref refsrc 0 10meg",
             "vmref refsrc iref 0", ""]
    levels = {**trim_levels(TRIM_CODE)}
    if case == "alone":
        levels.update({"boost": 0, "fc": 0, "mute": 0, "sel_det": 0, "sel_vb": 0, **lin_levels(lin_code)})
        lines += ["* ENABLE", f"vctl_bias_on ctl_bias_on 0 pwl(0 0 {t_en:g} 0 {t_en + EDGE:g} {{vdd}})",
                  "rctl_bias_on ctl_bias_on bias_on 1k"]
    else:
        levels.update(lin_levels(lin_code, "lin", "lin_trim"))
        lines += ["* CLOCK AND ENABLE",
                  f"vclk clk 0 pulse(0 {{vdd}} {FIRST_EDGE - CLOCK_PERIOD:g} {EDGE:g} {EDGE:g} "
                  f"{CLOCK_PERIOD / 2 - EDGE:g} {CLOCK_PERIOD:g})",
                  f"ven en 0 pwl(0 0 {t_en:g} 0 {t_en + EDGE:g} {{vdd}})", "vtsel0 tsel0 0 0", "vtsel1 tsel1 0 0",
                  "", "* SEQUENCER",
                  ".model wake_seq_cosim d_cosim(simulation=\"ivlng\" sim_args=[\"./wake_seq.vvp\"] delay=100p)",
                  f".include {ROOT}/benches/wake_seq.spice"]
    for pin, level in levels.items():
        lines += [f"vctl_{pin} ctl_{pin} 0 dc {level * env['vdd']:g}", f"rctl_{pin} ctl_{pin} {pin} 1k"]
    recorded = "vb vaux" if case == "alone" else "vb vaux ready"
    lines += ["", *CONTROL, "save v(xdut.vb) v(xdut.vaux)" + ("" if case == "alone" else " v(ready)"),
              f"tran 0.1n {stop:g} 0 0.2n",
              "let vb = v(xdut.vb)", "let vaux = v(xdut.vaux)"] + ([] if case == "alone" else ["let ready = v(ready)"])
    lines += [f"wrdata startup_{case}.txt {recorded}", ".endc", ".end", ""]
    return "\n".join(lines)


def startup_bench(env):
    """Time from enable until vb and vaux stay within 1 mV of their settled levels. Through the
    sequencer only the record up to release counts, because opening the fast-charge bypass kicks
    both nodes by a few mV; a node not within the band at release gets its time from the whole
    record, which then lies after release."""
    work = env["dir"]
    lin_code = lin_code_for(env["process"], env["temp"])
    shutil.copy(SEQUENCER, work / SEQUENCER.name)
    times = {}
    for case, offset in {**CASES, "alone": CASES["early"]}.items():
        t_en = FIRST_EDGE + offset
        deck = work / f"startup_{case}.sp"
        deck.write_text(startup_deck(env, case, t_en, lin_code))
        run_ngspice(deck, work / f"startup_{case}.log")
        path = work / f"startup_{case}.txt"
        scale_name, time, data = read_wrdata(path)
        expect_scale(path, scale_name, "time")
        release = None
        if case != "alone":
            release = rising_edge(time, real_vector(data, "ready"), env["vdd"] / 2, t_en)
            print(f"{case} enable: release {(release - t_en) * 1e9:.1f} ns after enable")
        for node in ("vb", "vaux"):
            wave = real_vector(data, node)
            settled_at, settled = settle_time(time, wave, t_en, SETTLE_BAND, SETTLED_WINDOW, release)
            if release is not None:
                error = (wave[time <= release][-1] - settled) * 1e3
                print(f"{case} enable: {node} {error:+.2f} mV from its settled {settled:.4f} V at release")
            if settled_at is None:
                settled_at, _ = settle_time(time, wave, t_en, SETTLE_BAND, SETTLED_WINDOW)
            times[(node, case)] = settled_at
            print(f"{case} enable: {node} within {SETTLE_BAND * 1e3:g} mV at {settled_at * 1e9:.1f} ns after enable")
    for node in ("vb", "vaux"):
        for case in ("early", "late", "alone"):
            print(f"startup_{node}_{case}_ns = {times[(node, case)] * 1e9:.1f}")
    print(f"lin_code = {lin_code}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="The bias amplifiers of lna_bias in the whole macro.")
    parser.add_argument("part", nargs="?", choices=["startup"], help="startup: start-up transients")
    args = parser.parse_args()
    env = environment()
    if args.part == "startup":
        return startup_bench(env)
    return ac_bench(env)


if __name__ == "__main__":
    run(main)

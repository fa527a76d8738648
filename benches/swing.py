#!/usr/bin/env python3
from common import (CONTROL, F0, bits, deck_head, environment, inner, reference_lines, run, run_ngspice,
                    static_controls, trim_search)
from tools.swingmeas import largest_terminal_voltage

INPUT_DBM = -20
PORT_OHMS = 100
RECORD = 15e-9
SETTLED = 5e-9
ABSOLUTE_MAX = 1.98


def emf_peak(dbm):
    """Differential EMF peak that makes dbm available from the port."""
    return (8 * PORT_OHMS * 1e-3 * 10 ** (dbm / 10)) ** 0.5


def vector_name(node):
    return node.replace(".", "_")


def switches(env, code):
    """Terminal nodes (drain, gate, source, body) of each switch that is off at this code."""
    devices = {}
    for side in ("p", "n"):
        for bit, value in enumerate(bits(code)):
            if not value:
                devices[f"trim_{side}{bit}"] = [f"xbank{side}.b{bit}", f"xbank{side}.t{bit}", "0"]
    devices["steer_p"] = ["vdd", "xcore.steer", "xcore.dp", "0"]
    devices["steer_n"] = ["vdd", "xcore.steer", "xcore.dn", "0"]
    devices["fc_p"] = ["vb", "xcore.fcd", "xcore.gp", "0"]
    devices["fc_n"] = ["vb", "xcore.fcd", "xcore.gn", "0"]
    return {device: [node if node in ("0", "vdd") else inner(env, node) for node in terminals]
            for device, terminals in devices.items()}


def main():
    env = environment()
    code, _, _ = trim_search(env)
    devices = switches(env, code)
    nodes = sorted({node for terminals in devices.values() for node in terminals if node != "0"})
    names = [vector_name(node) for node in nodes]

    lines = deck_head(f"* {INPUT_DBM} dBm at the trimmed code", env)
    lines += ["* SOURCE", f"vemf emf_p emf_n dc 0 sin(0 {emf_peak(INPUT_DBM):g} {F0:g})", ""]
    lines += reference_lines()
    lines += static_controls(env, code)
    lines += CONTROL
    lines += ["save " + " ".join(f"v({node})" for node in nodes),
              f"tran 10p {RECORD:g} 0 10p"]
    lines += [f"let {name} = v({node})" for name, node in zip(names, nodes)]
    lines += ["wrdata swing.txt " + " ".join(names), ".endc", ".end", ""]
    deck = env["dir"] / "swing.sp"
    deck.write_text("\n".join(lines))
    run_ngspice(deck, env["dir"] / "swing.log")

    renamed = {device: [vector_name(node) for node in terminals] for device, terminals in devices.items()}
    results = largest_terminal_voltage(env["dir"] / "swing.txt", renamed, start=SETTLED)
    for device, (volts, when, first, second) in sorted(results.items()):
        print(f"{device}: {volts:.3f} V from {first} to {second} at {when * 1e9:.3f} ns")
    groups = {"trim": [name for name in results if name.startswith("trim_")],
              "mute": ["steer_p", "steer_n"], "fc": ["fc_p", "fc_n"]}
    print(f"trim_code = {code}")
    for group, members in groups.items():
        if members:
            print(f"{group}_max_v = {max(results[name][0] for name in members):.3f}")
        else:
            print(f"no {group} switch is off at code {code}")
    worst = max(volts for volts, _, _, _ in results.values())
    print(f"switch_max_v = {worst:.3f}")
    print(f"over_absolute_max = {int(worst > ABSOLUTE_MAX)}")
    return 0


if __name__ == "__main__":
    run(main)

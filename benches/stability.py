#!/usr/bin/env python3
from common import (CONTROL, alter_code, deck_head, environment, lin_code_for, reference_lines, run, run_ngspice,
                    static_controls)
from tools.stabilitymeas import least_of, least_over_codes

CODES = (0, 8, 15)
SWEEP = "ac dec 100 0.1g 10g"

# PORTS
# Differential: port 1 is the fixture's source, 50 ohm a side, and port 2 ends in 50 ohm a
# side beyond the mixer loads, floating, so that the outputs keep their DC level.
# Common mode: both sources and both terminations move together, so each port refers to
# 25 ohm. The output termination returns to ground through 10 nF, which keeps the outputs'
# DC level and adds 0.16 ohm at the lowest frequency.
DRIVES = {
    "differential": {
        "ports": ["* PORT 1", "vemf emf_p emf_n dc 0 ac 1", "",
                  "* PORT 2",
                  "rport_p rfout_p port_p 50",
                  "rport_n rfout_n port_n 50",
                  "vport port_p port_n dc 0 ac 0", ""],
        "v1": "v(rfin_p) - v(rfin_n)",
        "v2": "v(rfout_p) - v(rfout_n)",
    },
    "common": {
        "ports": ["* PORT 1", "vemf emf_cm 0 dc 0 ac 1",
                  "vemf_p emf_p emf_cm dc 0",
                  "vemf_n emf_n emf_cm dc 0", "",
                  "* PORT 2",
                  "rport_p rfout_p port_cm 50",
                  "rport_n rfout_n port_cm 50",
                  "cport port_cm port_drive 10n",
                  "vport port_drive 0 dc 0 ac 0", ""],
        "v1": "(v(rfin_p) + v(rfin_n)) / 2",
        "v2": "(v(rfout_p) + v(rfout_n)) / 2",
    },
}


def two_port_deck(env, drive, lin_code):
    """One deck, two AC sweeps a code, and the wrdata files of each code."""
    work = env["dir"]
    mode = "normal" if lin_code is None else "lin"
    name = f"stability_{mode}_{drive}"
    lines = deck_head(f"* {drive} two-port stability in the {mode} mode at codes 0, 8 and 15", env)
    lines += DRIVES[drive]["ports"]
    lines += reference_lines()
    lines += static_controls(env, CODES[0], lin_code)
    lines += CONTROL
    files = {}
    for code in CODES:
        files[code] = (str(work / f"{name}_code{code}_port1.txt"), str(work / f"{name}_code{code}_port2.txt"))
        lines += alter_code(env, code)
        for port, path in enumerate(files[code]):
            lines += [f"alter vemf acmag = {1 - port}",
                      f"alter vport acmag = {port}",
                      SWEEP,
                      f"let v1 = {DRIVES[drive]['v1']}",
                      f"let v2 = {DRIVES[drive]['v2']}",
                      f"wrdata {path.rsplit('/', 1)[-1]} v1 v2"]
    lines += [".endc", ".end", ""]
    deck = work / f"{name}.sp"
    deck.write_text("\n".join(lines))
    run_ngspice(deck, work / f"{name}.log")
    return files


def main():
    env = environment()
    lin_code = lin_code_for(env["process"], env["temp"])

    # BOTH MODES, BOTH DRIVES
    least = {}
    for mode, code in (("normal", None), ("lin", lin_code)):
        for drive in DRIVES:
            files = two_port_deck(env, drive, code)
            mu, freq, worst_code, each = least_over_codes(files)
            least[f"{mode}_{drive}"] = mu
            for every in sorted(each):
                print(f"{mode} {drive}, code {every:2d}: least mu {each[every][0]:.4f} "
                      f"at {each[every][1] / 1e9:.3f} GHz")
            print(f"mu_{mode}_{drive} = {mu:.4f}")
            print(f"mu_{mode}_{drive}_ghz = {freq / 1e9:.4f}")
            print(f"mu_{mode}_{drive}_code = {worst_code}")

    name, mu = least_of(least)
    print(f"lin_code = {lin_code}")
    print(f"least mu in {name.replace('_', ' ')}")
    print(f"mu_min = {mu:.4f}")
    return 0


if __name__ == "__main__":
    run(main)

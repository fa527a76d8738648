#!/usr/bin/env python3
from common import CONTROL, alter_code, deck_head, environment, reference_lines, run, run_ngspice, static_controls
from tools.stabilitymeas import least_over_codes

CODES = (0, 8, 15)
SWEEP = "ac dec 100 0.1g 10g"


def main():
    env = environment()
    work = env["dir"]
    lines = deck_head("* differential two-port stability at codes 0, 8 and 15", env)

    # PORTS
    # Port 1 is the fixture's source, 50 ohm a side. Port 2 ends in 50 ohm a side
    # beyond the mixer loads, floating, so that the outputs keep their DC level.
    lines += ["* PORT 1", "vemf emf_p emf_n dc 0 ac 1", "",
              "* PORT 2",
              "rport_p rfout_p port_p 50",
              "rport_n rfout_n port_n 50",
              "vport port_p port_n dc 0 ac 0", ""]
    lines += reference_lines()
    lines += static_controls(env, CODES[0])

    # TWO DRIVES A CODE
    lines += CONTROL
    files = {}
    for code in CODES:
        files[code] = (work / f"stability_code{code}_port1.txt", work / f"stability_code{code}_port2.txt")
        lines += alter_code(env, code)
        for drive, path in enumerate(files[code]):
            lines += [f"alter vemf acmag = {1 - drive}",
                      f"alter vport acmag = {drive}",
                      SWEEP,
                      "let v1 = v(rfin_p) - v(rfin_n)",
                      "let v2 = v(rfout_p) - v(rfout_n)",
                      f"wrdata {path.name} v1 v2"]
    lines += [".endc", ".end", ""]
    deck = work / "stability.sp"
    deck.write_text("\n".join(lines))
    run_ngspice(deck, work / "stability.log")

    mu, freq, code, each = least_over_codes({code: tuple(map(str, pair)) for code, pair in files.items()})
    for every in sorted(each):
        print(f"code {every:2d}: least mu {each[every][0]:.4f} at {each[every][1] / 1e9:.3f} GHz")
    print(f"mu_min = {mu:.4f}")
    print(f"mu_min_ghz = {freq / 1e9:.4f}")
    print(f"mu_min_code = {code}")
    return 0


if __name__ == "__main__":
    run(main)

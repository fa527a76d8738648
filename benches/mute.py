#!/usr/bin/env python3
from common import (CONTROL, F0, BenchError, environment, run, run_ngspice, small_signal_head, trim_search)
from iip3 import F1, F2, two_tone
from tools.acmeas import gain_db_at
from tools.iip3meas import added_im3_dbc
from tools.spicedata import expect_scale, read_wrdata, vector


def muted_gain(env, code):
    """Gain at 2.44 GHz at the trimmed code, with the mute released and then held."""
    work = env["dir"]
    lines = small_signal_head("* gain with the mute released and held", env, code)
    lines += CONTROL
    files = {}
    for name, level in (("released", 0), ("held", 1)):
        files[name] = work / f"mute_{name}.txt"
        lines += [f"alter vctl_mute dc = {level * env['vdd']:g}",
                  "ac lin 3 2.43g 2.45g",
                  "let vout = v(rfout_p) - v(rfout_n)",
                  f"wrdata {files[name].name} vout"]
    lines += [".endc", ".end", ""]
    deck = work / "mute_gain.sp"
    deck.write_text("\n".join(lines))
    run_ngspice(deck, work / "mute_gain.log")

    gains = {}
    for name, path in files.items():
        scale_name, freq, data = read_wrdata(path)
        expect_scale(path, scale_name, "frequency")
        gains[name] = gain_db_at(freq, vector(data, "vout"), F0)
    return gains


FLOOR_DBM = -32
STEERING_GATE = "steer"


def without_steering(env):
    """A copy of the cells with lna_core's steering cascodes removed: every device whose gate
    is on the steering net and whose drain or source is on vdd."""
    lines, removed, inside = [], 0, False
    for line in open(env["netlist"]).read().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "lna_core"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and len(words) > 4 and words[0][0] in "xX" and words[2] == STEERING_GATE \
                and "vdd" in (words[1], words[3]):
            removed += 1
            continue
        lines.append(line)
    if removed == 0:
        raise BenchError(f"no steering device found in {env['netlist']}")
    path = env["dir"] / "cells_without_steering.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, removed


def floor(env, code):
    """IM3 that the off steering cascodes add at FLOOR_DBM a tone, in dBc."""
    with_steering = two_tone(env, code, None, [FLOOR_DBM], "two_tone_with_steering")
    path, removed = without_steering(env)
    without = two_tone(env, code, None, [FLOOR_DBM], "two_tone_without_steering", f".include {path}")
    return added_im3_dbc(with_steering[0], without[0], F1, F2), removed


def main():
    env = environment()
    code, _, _ = trim_search(env)
    gains = muted_gain(env, code)
    print(f"trim_code = {code}")
    print(f"gain_db = {gains['released']:.3f}")
    print(f"muted_gain_db = {gains['held']:.3f}")
    print(f"mute_depth_db = {gains['released'] - gains['held']:.3f}")
    floor_dbc, removed = floor(env, code)
    print(f"{removed} steering devices removed for the second run")
    print(f"floor_dbc = {floor_dbc:.3f}")
    return 0


if __name__ == "__main__":
    run(main)

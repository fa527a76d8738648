#!/usr/bin/env python3
import re

import numpy as np

from common import (CONTROL, F0, MID_CODE, BenchError, environment, run, run_ngspice, small_signal_head,
                    trim_search)
from tools.acmeas import noise_figure_db, peak, s11_db_at
from tools.spicedata import expect_scale, read_wrdata, vector

M1 = "@m.xdut.xcore.xm1p.msky130_fd_pr__nfet_01v8"
M1_FIGURES = ("gm", "id", "cgs", "cgg")


def noise_and_bias(env, code):
    work = env["dir"]
    lines = small_signal_head("* noise figure and input pair bias at the trimmed code", env, code)
    lines += CONTROL + ["op"]
    lines += [f"echo m1_{name} $&{M1}[{name}]" for name in M1_FIGURES]
    lines += ["noise v(rfout_p, rfout_n) vemf lin 3 2.43g 2.45g",
              "setplot noise1",
              "wrdata noise.txt inoise_spectrum onoise_spectrum",
              ".endc", ".end", ""]
    deck = work / "noise.sp"
    deck.write_text("\n".join(lines))
    log = work / "noise.log"
    run_ngspice(deck, log)

    values = {}
    for name in M1_FIGURES:
        found = re.findall(rf"^m1_{name} (\S+)\s*$", log.read_text(), re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{log}: no single value of M1's {name}")
        values[name] = float(found[0])

    scale_name, freq, data = read_wrdata(work / "noise.txt")
    expect_scale(work / "noise.txt", scale_name, "frequency")
    inoise = np.interp(F0, freq, vector(data, "inoise_spectrum").real)
    values["nf_db"] = noise_figure_db(float(inoise))
    return values


def main():
    env = environment()
    code, gains, files = trim_search(env)

    # TRIMMED AND MID CODE
    _, freq, data = read_wrdata(files[code])
    vout = vector(data, "vout")
    peak_freq, _ = peak(freq, vout)
    s11 = s11_db_at(freq, vector(data, "vin"), F0)
    _, mid_freq, mid_data = read_wrdata(files[MID_CODE])
    mid_peak, _ = peak(mid_freq, vector(mid_data, "vout"))

    # NOISE AND BIAS
    bias = noise_and_bias(env, code)

    for each in sorted(gains):
        print(f"code {each:2d}: {gains[each]:.2f} dB at 2.44 GHz")
    print(f"trim_code = {code}")
    print(f"gain_db = {gains[code]:.3f}")
    print(f"nf_db = {bias['nf_db']:.3f}")
    print(f"s11_db = {s11:.3f}")
    print(f"peak_ghz = {peak_freq / 1e9:.4f}")
    print(f"mid_peak_ghz = {mid_peak / 1e9:.4f}")
    print(f"m1_gm_ms = {bias['gm'] * 1e3:.3f}")
    print(f"m1_gm_over_id = {bias['gm'] / bias['id']:.2f}")
    print(f"m1_id_ma = {bias['id'] * 1e3:.3f}")
    print(f"m1_cgs_ff = {-bias['cgs'] * 1e15:.1f}")
    print(f"m1_cgg_ff = {bias['cgg'] * 1e15:.1f}")
    return 0


if __name__ == "__main__":
    run(main)

#!/usr/bin/env python3
import argparse
import math

from common import (CONTROL, F0, LIN_CODE_DEFAULT, LIN_CODES, BenchError, deck_head, environment, lin_code_for,
                    reference_lines, run, run_ngspice, static_controls, trim_search)
from tools.iip3meas import common_period, measure_iip3, measure_two_levels

F1 = 2.435e9
F2 = 2.445e9
PORT_OHMS = 100
LEVELS_DBM = {"normal": (-35, -29), "lin": (-32, -26)}
SWEEP_DBM = (-41, -35, -32, -29, -26, -23)
SPACINGS_MHZ = (2, 5, 10, 20)
START = 30e-9
TYPICAL = ("tt", 27.0)


def emf_peak(dbm):
    """Differential EMF peak of one tone that makes dbm available from the port."""
    return math.sqrt(8 * PORT_OHMS * 1e-3 * 10 ** (dbm / 10))


def tones(spacing_mhz):
    """The two tones centred on 2.44 GHz at a spacing, in Hz."""
    return F0 - spacing_mhz * 0.5e6, F0 + spacing_mhz * 0.5e6


def tone_lines(levels_dbm, name, spacing_mhz=10):
    """The two-tone source at the first level, one transient a level, and its record names."""
    vma = [2 * emf_peak(dbm) for dbm in levels_dbm]
    f1, f2 = tones(spacing_mhz)
    period = common_period((f1, f2, 2 * f1 - f2, 2 * f2 - f1))
    lines = [
        "* TWO TONES",
        "* ngspice 45 reads am(vo vmo vma fm fc), so vmo = 0 leaves exactly two tones of vma/2 at",
        "* fc -/+ fm, rising from zero.",
        f".param tone_vma = {vma[0]:.6g}",
        f"vemf emf_p emf_n am(0 0 {{tone_vma}} {spacing_mhz / 2:g}meg 2.44g)",
        "",
    ]
    control = [
        "* TRANSIENT",
        "* Each run starts from the operating point with the tones rising from zero, and 30 ns",
        "* is ample for the start-up to die out. The measurement takes the last common period",
        f"* of the tones and their IM3 products, {period * 1e9:g} ns. A 10 ps step moves IM3 by under",
        "* 0.1 dB against 2.5 ps.",
        *CONTROL,
        "save v(rfout_p) v(rfout_n)",
    ]
    records = []
    for index, (dbm, amplitude) in enumerate(zip(levels_dbm, vma)):
        if index:
            control += [f"alterparam tone_vma = {amplitude:.6g}", "reset"]
        records.append(f"{name}_{'m' if dbm < 0 else 'p'}{abs(dbm):g}dbm.txt")
        control += [f"tran 10p {(START + period) * 1e9:.6g}n 0 10p",
                    "let vod = v(rfout_p) - v(rfout_n)",
                    f"wrdata {records[-1]} vod"]
    return lines, control + [".endc", ".end", ""], records


def two_tone(env, code, lin_code, levels_dbm, name, netlist=None, spacing_mhz=10):
    """Two-tone transients at each level; returns the record paths."""
    f1, f2 = tones(spacing_mhz)
    lines = deck_head(f"* two-tone intermodulation at {f1 / 1e9:g} and {f2 / 1e9:g} GHz, {name}", env)
    if netlist is not None:
        lines = [netlist if line == f".include {env['netlist']}" else line for line in lines]
    source, control, records = tone_lines(levels_dbm, name, spacing_mhz)
    lines += source + reference_lines() + static_controls(env, code, lin_code) + control
    deck = env["dir"] / f"{name}.sp"
    deck.write_text("\n".join(lines))
    run_ngspice(deck, env["dir"] / f"{name}.log")
    return [env["dir"] / record for record in records]


def mode_code(env, lin):
    """The lin_trim code of the datasheet's table, or None in the normal mode."""
    if not lin:
        return None
    code = lin_code_for(env["process"], env["temp"])
    if (env["process"], env["temp"]) == TYPICAL and code != LIN_CODE_DEFAULT:
        raise BenchError(f"the table gives lin_trim code {code} at tt and 27 C, not the default {LIN_CODE_DEFAULT}")
    return code


def sweep(env, code, lin_code, mode):
    paths = two_tone(env, code, lin_code, SWEEP_DBM, f"two_tone_{mode}_sweep")
    for dbm, path in zip(SWEEP_DBM, paths):
        result = measure_iip3(path, F1, F2, emf_peak(dbm))
        print(f"{mode} {dbm:g} dBm: tone {result['tone_db']:.3f} dBV, im3 {result['im3_db']:.3f} dBV, "
              f"{result['im3_dbc']:.3f} dBc, iip3 {result['iip3_dbm']:.3f} dBm")
    print(f"levels = {len(SWEEP_DBM)}")


def scan(env, code):
    """Both mode levels at every lin_trim code, one deck a code, at the mode's trimmed code."""
    low, high = LEVELS_DBM["lin"]
    for lin_code in LIN_CODES:
        paths = two_tone(env, code, lin_code, (low, high), f"two_tone_scan{lin_code}")
        result = measure_two_levels(paths, F1, F2, [emf_peak(dbm) for dbm in (low, high)])
        print(f"scan{lin_code}_im3_dbc = {result['im3_dbc']:.3f}")
        print(f"scan{lin_code}_im3_high_dbc = {result['im3_high_dbc']:.3f}")
    print(f"codes = {len(LIN_CODES)}")


def spacing_sweep(env, code, lin_code, mode):
    """The mode's two levels at each tone spacing, one deck a spacing."""
    levels = LEVELS_DBM[mode]
    for spacing_mhz in SPACINGS_MHZ:
        paths = two_tone(env, code, lin_code, levels, f"two_tone_{mode}_spacing{spacing_mhz}", spacing_mhz=spacing_mhz)
        result = measure_two_levels(paths, *tones(spacing_mhz), [emf_peak(dbm) for dbm in levels])
        for name in ("im3_dbc", "iip3_dbm", "im3_high_dbc", "iip3_high_dbm", "im3_slope"):
            print(f"spacing{spacing_mhz}_{name} = {result[name]:.3f}")
    print(f"level_dbm = {levels[0]}")
    print(f"level_high_dbm = {levels[1]}")
    print(f"spacings = {len(SPACINGS_MHZ)}")


def main():
    parser = argparse.ArgumentParser(description="Two-tone IIP3 at the trimmed code of the corner.")
    parser.add_argument("--lin", action="store_true", help="the linearity mode at the table's lin_trim code")
    runs = parser.add_mutually_exclusive_group()
    runs.add_argument("--sweep", action="store_true", help="every level of the datasheet's sweep")
    runs.add_argument("--scan", action="store_true", help="the mode's two levels at every lin_trim code")
    runs.add_argument("--spacing", action="store_true", help="the mode's two levels at each tone spacing")
    runs.add_argument("--both", action="store_true",
                      help="with --lin, both levels at every corner, where the default runs the higher at tt alone")
    args = parser.parse_args()

    env = environment()
    if args.scan:
        code, _, _ = trim_search(env, LIN_CODE_DEFAULT)
        scan(env, code)
        print(f"trim_code = {code}")
        return 0
    lin_code = mode_code(env, args.lin)
    mode = "lin" if args.lin else "normal"
    code, _, _ = trim_search(env, lin_code)
    if args.sweep:
        sweep(env, code, lin_code, mode)
    elif args.spacing:
        spacing_sweep(env, code, lin_code, mode)
    elif args.lin and not args.both and (env["process"], env["temp"]) != TYPICAL:
        # the mode's rows judge the higher level at tt alone, so the other corners run the lower
        # level, and the higher level there comes from --both (make im3-lin-corners)
        low = LEVELS_DBM[mode][0]
        [path] = two_tone(env, code, lin_code, (low,), f"two_tone_{mode}")
        result = measure_iip3(path, F1, F2, emf_peak(low))
        for name in ("im3_dbc", "iip3_dbm"):
            print(f"{name} = {result[name]:.3f}")
    else:
        levels = LEVELS_DBM[mode]
        paths = two_tone(env, code, lin_code, levels, f"two_tone_{mode}")
        result = measure_two_levels(paths, F1, F2, [emf_peak(dbm) for dbm in levels])
        names = ("im3_dbc", "im3_high_dbc", "iip3_dbm", "im3_slope", "tone_slope") if args.lin else \
            ("iip3_dbm", "im3_dbc", "iip3_high_dbm", "im3_high_dbc", "im3_slope", "tone_slope")
        for name in names:
            print(f"{name} = {result[name]:.3f}")
    if args.lin:
        print(f"lin_code = {lin_code}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    run(main)

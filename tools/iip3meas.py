#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

# run as a script, the package sits one level up
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.spicedata import MeasureError, expect_scale, read_wrdata, real_vector  # noqa: E402

# Resample at 256 points per period of the highest frequency, because at 64 the
# kinks of the linear interpolant alias onto the small IM3 bins by up to 0.5 dB.
SAMPLES_PER_PERIOD = 256
SOURCE_OHMS = 100


def common_period(frequencies):
    """Shortest time holding a whole number of periods of every frequency (whole Hz)."""
    hertz = [round(frequency) for frequency in frequencies]
    if min(hertz) <= 0:
        raise MeasureError(f"frequencies must be positive, got {', '.join(f'{f:g}' for f in frequencies)}")
    return 1 / math.gcd(*hertz)


def available_dbm(emf_amplitude):
    return 10 * math.log10(emf_amplitude ** 2 / (8 * SOURCE_OHMS) * 1e3)


def phasors(path, f1, f2):
    """Complex amplitudes of vod at f1, f2 and their IM3 products over the record's last
    common period, keyed by frequency, and the record's end time."""
    if f1 == f2:
        raise MeasureError("the tones must be distinct")
    products = (2 * f1 - f2, 2 * f2 - f1)
    period = common_period((f1, f2) + products)
    scale_name, time, data = read_wrdata(path)
    expect_scale(path, scale_name, "time")
    vod = real_vector(data, "vod")

    # LAST WHOLE WINDOW
    if time[-1] - time[0] < period * (1 - 1e-9):
        raise MeasureError(
            f"{path}: record of {(time[-1] - time[0]) * 1e9:g} ns is shorter than "
            f"the common period of {period * 1e9:g} ns")
    count = math.ceil(SAMPLES_PER_PERIOD * max(f1, f2, *products) * period)
    offsets = period * np.arange(count) / count
    samples = np.interp(time[-1] - period + offsets, time, vod)
    found = {frequency: 2 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * offsets))
             for frequency in (f1, f2) + products}
    return found, float(time[-1])


def measure_iip3(path, f1, f2, emf_amplitude):
    """IIP3 of a two-tone transient, the worse side, with the tone EMF peak in V."""
    if emf_amplitude <= 0 or f1 == f2:
        raise MeasureError("emf_amplitude must be positive and the tones distinct")
    products = (2 * f1 - f2, 2 * f2 - f1)
    found, _ = phasors(path, f1, f2)

    # EACH SIDE
    sides = []
    for tone, product in ((f1, products[0]), (f2, products[1])):
        fundamental, im3 = abs(found[tone]), abs(found[product])
        if fundamental <= 0 or im3 <= 0:
            raise MeasureError(f"{path}: no output at {tone / 1e9:g} or {product / 1e9:g} GHz")
        sides.append((20 * math.log10(im3 / fundamental), 20 * math.log10(im3), 20 * math.log10(fundamental)))
    im3_dbc, im3_db, tone_db = max(sides)
    return {"iip3_dbm": available_dbm(emf_amplitude) - im3_dbc / 2, "im3_dbc": im3_dbc,
            "im3_db": im3_db, "tone_db": tone_db}


def added_im3_dbc(path_with, path_without, f1, f2):
    """IM3 that one part of a circuit adds, relative to the tone, the worse side.

    The records come from the same two-tone run of the circuit with and without the part, so
    the part's product is the difference of the two complex amplitudes at each IM3 frequency.
    """
    products = (2 * f1 - f2, 2 * f2 - f1)
    with_part, end_with = phasors(path_with, f1, f2)
    without_part, end_without = phasors(path_without, f1, f2)
    if not math.isclose(end_with, end_without, rel_tol=1e-9):
        raise MeasureError(f"the records end at {end_with * 1e9:g} and {end_without * 1e9:g} ns, "
                           "so their phases cannot be compared")
    sides = []
    for tone, product in ((f1, products[0]), (f2, products[1])):
        if abs(with_part[tone]) <= 0:
            raise MeasureError(f"{path_with}: no output at {tone / 1e9:g} GHz")
        added = abs(with_part[product] - without_part[product])
        if added <= 0:
            raise MeasureError(f"{path_with} and {path_without} hold the same product at {product / 1e9:g} GHz")
        sides.append(20 * math.log10(added / abs(with_part[tone])))
    return max(sides)


def measure_two_levels(paths, f1, f2, emf_amplitudes):
    """IIP3 at two input levels and the IM3 slope between them, in dB of IM3 output per dB of input.

    The records may come in either order. IIP3 and IM3 are those of the worse side at each
    level, and iip3_dbm is taken at the lower level.
    """
    if len(paths) != 2 or len(emf_amplitudes) != 2:
        raise MeasureError("two records and two EMF amplitudes are needed")
    if emf_amplitudes[0] == emf_amplitudes[1]:
        raise MeasureError("the two levels must differ")
    low, high = sorted(zip(emf_amplitudes, paths))
    results = [measure_iip3(path, f1, f2, emf) for emf, path in (low, high)]
    step_db = available_dbm(high[0]) - available_dbm(low[0])
    tone_db = [result["tone_db"] for result in results]
    im3_db = [result["im3_db"] for result in results]
    return {
        "iip3_dbm": results[0]["iip3_dbm"],
        "iip3_high_dbm": results[1]["iip3_dbm"],
        "im3_dbc": results[0]["im3_dbc"],
        "im3_high_dbc": results[1]["im3_dbc"],
        "im3_slope": (im3_db[1] - im3_db[0]) / step_db,
        "tone_slope": (tone_db[1] - tone_db[0]) / step_db,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="IIP3 of two-tone transients of vod, at one or two levels.")
    parser.add_argument("files", nargs="+", metavar="file",
                        help="wrdata file, relative paths taken inside $SIGNOFF_DIR when set")
    parser.add_argument("--f1", type=float, required=True, help="lower tone in Hz")
    parser.add_argument("--f2", type=float, required=True, help="upper tone in Hz")
    parser.add_argument("--emf", type=float, nargs="+", required=True,
                        help="differential EMF peak amplitude of each tone in V, one for each file")
    args = parser.parse_args(argv)

    base = os.environ.get("SIGNOFF_DIR")
    paths = [os.path.join(base, path) if base and not os.path.isabs(path) else path for path in args.files]
    try:
        if len(paths) != len(args.emf) or len(paths) > 2:
            raise MeasureError(f"{len(paths)} files and {len(args.emf)} EMF amplitudes; give one or two of each")
        if len(paths) == 1:
            result = measure_iip3(paths[0], args.f1, args.f2, args.emf[0])
        else:
            result = measure_two_levels(paths, args.f1, args.f2, args.emf)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name in ("iip3_dbm", "im3_dbc", "iip3_high_dbm", "im3_high_dbc", "im3_slope", "tone_slope"):
        if name in result:
            print(f"{name} = {result[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

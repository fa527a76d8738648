#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

# run as a script, the package sits one level up
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.spicedata import MeasureError, expect_scale, read_wrdata, vector  # noqa: E402

CODES = range(16)
BOLTZMANN = 1.380649e-23


def _sorted_db(freq, h):
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(h))
    if freq.ndim != 1 or freq.shape != magnitude.shape or freq.size < 3:
        raise MeasureError("frequency and response must be 1-D of equal length, at least 3 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(magnitude))):
        raise MeasureError("frequency or response holds NaN or inf")
    if np.any(magnitude <= 0):
        raise MeasureError("response is zero at some frequency, its dB value is undefined")
    order = np.argsort(freq)
    freq = freq[order]
    if np.any(np.diff(freq) == 0):
        raise MeasureError("a frequency appears twice in the sweep")
    return freq, 20 * np.log10(magnitude[order])


def gain_db_at(freq, h, f0):
    """Gain in dB at f0, linear in dB between the two bracketing points."""
    freq, db = _sorted_db(freq, h)
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(
            f"{f0 / 1e9:g} GHz lies outside the sweep ({freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz)")
    return float(np.interp(f0, freq, db))


def peak(freq, h):
    """Frequency and dB value of the gain peak, refined by a parabola in dB."""
    freq, db = _sorted_db(freq, h)
    top = int(np.argmax(db))
    if top == 0 or top == freq.size - 1:
        raise MeasureError(
            f"gain maximum at the sweep end ({freq[top] / 1e9:g} GHz), the peak is not inside the sweep")

    # offsets in GHz keep the fit well conditioned
    offsets = (freq[top - 1:top + 2] - freq[top]) / 1e9
    a, b, c = np.polyfit(offsets, db[top - 1:top + 2], 2)
    if a >= 0:
        return float(freq[top]), float(db[top])
    return float(freq[top] - b / (2 * a) * 1e9), float(c - b * b / (4 * a))


def s11_db_at(freq, vin, f0, port_ohms=100.0):
    """Input reflection in dB at f0 from the port voltage for a 1 V EMF behind port_ohms.

    The port voltage is Zin / (Zin + Rs), so the reflection is 2 vin - 1.
    """
    freq = np.asarray(freq, dtype=float)
    vin = np.asarray(vin)
    if freq.ndim != 1 or freq.shape != vin.shape or freq.size < 2:
        raise MeasureError("frequency and port voltage must be 1-D of equal length, at least 2 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(vin))):
        raise MeasureError("frequency or port voltage holds NaN or inf")
    order = np.argsort(freq)
    freq, vin = freq[order], vin[order]
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(
            f"{f0 / 1e9:g} GHz lies outside the sweep ({freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz)")
    gamma = np.interp(f0, freq, (2 * vin - 1).real) + 1j * np.interp(f0, freq, (2 * vin - 1).imag)
    if gamma == 0:
        raise MeasureError("reflection is exactly zero, its dB value is undefined")
    return float(20 * np.log10(abs(gamma)))


def noise_figure_db(input_noise, port_ohms=100.0, t0=290.0):
    """Noise figure from the input-referred noise density (V/sqrt(Hz)) of the port's EMF."""
    if not (math.isfinite(input_noise) and input_noise > 0 and port_ohms > 0):
        raise MeasureError(f"input noise {input_noise} V/sqrt(Hz) must be finite and positive")
    source = 4 * BOLTZMANN * t0 * port_ohms
    return 10 * math.log10(input_noise ** 2 / source)


def pick_code(gains):
    """Code with the highest gain at 2.44 GHz. A tie goes to the lower code."""
    missing = [code for code in CODES if code not in gains]
    if missing:
        raise MeasureError(f"no gain for code {', '.join(map(str, missing))}")
    unknown = sorted(set(gains) - set(CODES))
    if unknown:
        raise MeasureError(f"gain given for unknown code {', '.join(map(str, unknown))}")
    invalid = [code for code in CODES if not math.isfinite(gains[code])]
    if invalid:
        raise MeasureError(f"gain of code {', '.join(map(str, invalid))} is NaN or inf")
    return max(CODES, key=lambda code: (gains[code], -code))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain at f0 and gain peak of one AC vector.")
    parser.add_argument("file", help="wrdata file of an AC sweep")
    parser.add_argument("--vector", required=True, help="name of the gain vector")
    parser.add_argument("--f0", type=float, default=2.44e9, help="frequency of gain_db in Hz")
    args = parser.parse_args(argv)

    try:
        scale_name, freq, data = read_wrdata(args.file)
        expect_scale(args.file, scale_name, "frequency")
        h = vector(data, args.vector)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        gain = gain_db_at(freq, h, args.f0)
        peak_freq, _ = peak(freq, h)
    except MeasureError as error:
        print(f"error: {args.file}: {error}", file=sys.stderr)
        return 2

    print(f"gain_db = {gain:.3f}")
    print(f"peak_ghz = {peak_freq / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

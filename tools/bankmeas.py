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
from tools.spicedata import MeasureError, expect_scale, read_wrdata, vector  # noqa: E402

CODES = range(16)


def admittance_at(freq, admittance, f0):
    """Complex admittance at f0, linear in its real and imaginary parts between sweep points."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance)
    if freq.ndim != 1 or freq.shape != admittance.shape or freq.size < 2:
        raise MeasureError("frequency and admittance must be 1-D of equal length, at least 2 points")
    if not np.iscomplexobj(admittance):
        raise MeasureError("admittance is real, a complex AC vector is needed")
    order = np.argsort(freq)
    freq, admittance = freq[order], admittance[order]
    if np.any(np.diff(freq) == 0):
        raise MeasureError("a frequency appears twice in the sweep")
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(
            f"{f0 / 1e9:g} GHz lies outside the sweep ({freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz)")
    return complex(np.interp(f0, freq, admittance.real), np.interp(f0, freq, admittance.imag))


def capacitance(admittance, f0):
    """Capacitance in farads of a shunt admittance at f0, Im(Y) / w."""
    return admittance.imag / (2 * math.pi * f0)


def step_and_dnl(capacitances):
    """Mean step (C15 - C0) / 15 and the largest |C(k+1) - C(k) - step| in steps.

    Returns (step, dnl, code) where code is the lower code of the worst step.
    """
    values = np.asarray(capacitances, dtype=float)
    if values.shape != (len(CODES),):
        raise MeasureError(f"{values.size} capacitances given, one for each of {len(CODES)} codes is needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a capacitance is NaN or inf")
    step = (values[-1] - values[0]) / (len(CODES) - 1)
    if step <= 0:
        raise MeasureError(f"capacitance does not rise from code 0 to code 15 (step {step * 1e15:.3f} fF)")
    errors = np.abs(np.diff(values) - step) / step
    worst = int(np.argmax(errors))
    return float(step), float(errors[worst]), worst


def quality(admittance):
    """Q of a shunt admittance, Im(Y) / Re(Y)."""
    if admittance.real <= 0:
        raise MeasureError(f"conductance {admittance.real:.3e} S is not positive, the bank would give power")
    if admittance.imag <= 0:
        raise MeasureError(f"susceptance {admittance.imag:.3e} S is not capacitive")
    return admittance.imag / admittance.real


def measure(path, f0=2.44e9):
    """Capacitance of each code, step, DNL and the top code's Q from a wrdata file of y0 to y15."""
    scale_name, freq, data = read_wrdata(path)
    expect_scale(path, scale_name, "frequency")
    admittances = [admittance_at(freq, vector(data, f"y{code}"), f0) for code in CODES]
    capacitances = [capacitance(each, f0) for each in admittances]
    step, dnl, worst = step_and_dnl(capacitances)
    return {
        "capacitances": capacitances,
        "step": step,
        "dnl": dnl,
        "worst": worst,
        "q_top": quality(admittances[-1]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitance step and DNL of the trim bank.")
    parser.add_argument("file", help="wrdata file of the AC admittance of codes 0 to 15 (y0 to y15), "
                        "a relative path taken inside $SIGNOFF_DIR when set")
    parser.add_argument("--f0", type=float, default=2.44e9, help="frequency of the figures in Hz")
    args = parser.parse_args(argv)

    base = os.environ.get("SIGNOFF_DIR")
    path = os.path.join(base, args.file) if base and not os.path.isabs(args.file) else args.file
    try:
        result = measure(path, args.f0)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for code, value in zip(CODES, result["capacitances"]):
        print(f"c{code}_ff = {value * 1e15:.3f}")
    print(f"step_ff = {result['step'] * 1e15:.3f}")
    print(f"dnl_lsb = {result['dnl']:.3f}")
    print(f"dnl_code = {result['worst']}")
    print(f"q_top = {result['q_top']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

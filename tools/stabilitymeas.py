#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

# run as a script, the package sits one level up
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.spicedata import MeasureError, expect_scale, read_wrdata, vector  # noqa: E402

PORT_VECTORS = ("v1", "v2")
FMIN = 0.1e9
FMAX = 10e9


def s_parameters(drive1, drive2, emf=1.0):
    """S-parameters from the port voltages of two AC runs.

    In each run one port is driven by an EMF of emf volts behind its reference
    resistance and the other port ends in its reference resistance. drive1 and
    drive2 are (v1, v2) of the runs driving port 1 and port 2.
    """
    if emf == 0:
        raise MeasureError("the drive EMF must not be zero")
    v1_drive1, v2_drive1 = (np.asarray(value) / emf for value in drive1)
    v1_drive2, v2_drive2 = (np.asarray(value) / emf for value in drive2)
    return {"s11": 2 * v1_drive1 - 1, "s21": 2 * v2_drive1,
            "s12": 2 * v1_drive2, "s22": 2 * v2_drive2 - 1}


def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky mu of the load side. Above 1 at every frequency means unconditionally stable."""
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
    return mu


def _complex_vector(data, name, path):
    values = vector(data, name)
    if not np.iscomplexobj(values):
        raise MeasureError(f"{path}: vector '{name}' is real, a complex AC vector is needed")
    return values


def read_two_port(port1_path, port2_path):
    """Frequency and S-parameters from the wrdata files of the runs driving port 1 and port 2."""
    sweeps = []
    for path in (port1_path, port2_path):
        scale_name, freq, data = read_wrdata(path)
        expect_scale(path, scale_name, "frequency")
        sweeps.append((freq, [_complex_vector(data, name, path) for name in PORT_VECTORS]))
    (freq, drive1), (other, drive2) = sweeps
    if freq.shape != other.shape or not np.allclose(freq, other, rtol=1e-9, atol=0):
        raise MeasureError(f"{port1_path} and {port2_path} hold different frequency sweeps")
    return freq, s_parameters(drive1, drive2)


def least_mu(freq, s, fmin=FMIN, fmax=FMAX):
    """Least mu and its frequency over the sweep points from fmin to fmax."""
    if freq[0] > fmin * (1 + 1e-9) or freq[-1] < fmax * (1 - 1e-9):
        raise MeasureError(f"sweep from {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz does not cover "
                           f"{fmin / 1e9:g} to {fmax / 1e9:g} GHz")
    inside = (freq >= fmin * (1 - 1e-9)) & (freq <= fmax * (1 + 1e-9))
    mu = mu_factor(s["s11"][inside], s["s12"][inside], s["s21"][inside], s["s22"][inside])
    if np.any(np.isnan(mu)):
        raise MeasureError("mu is undefined at some frequency")
    lowest = int(np.argmin(mu))
    if not np.isfinite(mu[lowest]):
        raise MeasureError("mu is infinite over the whole sweep")
    return float(mu[lowest]), float(freq[inside][lowest])


def least_over_codes(files, fmin=FMIN, fmax=FMAX):
    """Least mu over trim codes, as (mu, frequency, code).

    files maps each code to its pair of wrdata files (drive at port 1, drive at
    port 2). A tie goes to the lower code.
    """
    if not files:
        raise MeasureError("no trim code to measure")
    results = {}
    for code, (port1_path, port2_path) in files.items():
        freq, s = read_two_port(port1_path, port2_path)
        try:
            results[code] = least_mu(freq, s, fmin, fmax)
        except MeasureError as error:
            raise MeasureError(f"code {code}, {port1_path}: {error}") from None
    code = min(results, key=lambda each: (results[each][0], each))
    return results[code][0], results[code][1], code, results


def least_of(named):
    """The name and value of the least of several least mu figures. A tie goes to the first name in order."""
    if not named:
        raise MeasureError("no mu figure to compare")
    for name, value in named.items():
        if not np.isfinite(value):
            raise MeasureError(f"mu of {name} is not a finite number")
    name = min(sorted(named), key=lambda each: named[each])
    return name, named[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Least mu-factor of a two-port over trim codes.")
    parser.add_argument("runs", nargs="+", metavar="CODE:PORT1:PORT2",
                        help="trim code and the wrdata files of the runs driving port 1 and port 2")
    parser.add_argument("--fmin", type=float, default=FMIN, help="lowest frequency in Hz")
    parser.add_argument("--fmax", type=float, default=FMAX, help="highest frequency in Hz")
    args = parser.parse_args(argv)

    try:
        files = {}
        for run in args.runs:
            fields = run.split(":")
            if len(fields) != 3 or not fields[0].isdigit():
                raise MeasureError(f"'{run}' is not CODE:PORT1:PORT2")
            if int(fields[0]) in files:
                raise MeasureError(f"code {fields[0]} is given twice")
            files[int(fields[0])] = (fields[1], fields[2])
        mu, freq, code, _ = least_over_codes(files, args.fmin, args.fmax)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"mu_min = {mu:.4f}")
    print(f"mu_min_ghz = {freq / 1e9:.4f}")
    print(f"mu_min_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

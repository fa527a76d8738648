#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

# run as a script, the package sits one level up
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.spicedata import MeasureError, expect_scale, read_wrdata, real_vector  # noqa: E402

PAIR_FINGERS = 88
OFFSETS_MV = (50, 100, 150)
DENSITY = 2e-6  # A a finger of 1 um, near the default code at tt
HALF_WINDOW = 0.025
CUBIC_G3 = 1e-3


def taylor_coefficients(voltage, current, half_window=HALF_WINDOW, degree=5):
    """gm, g2 and g3 at every point as Taylor coefficients, from a local polynomial fit.

    g3 is a sixth of the third derivative, the coefficient of v^3 in the small-signal
    expansion. Points closer than half_window to an end of the sweep are left as NaN.
    """
    step = np.diff(voltage)
    if step.size < 2 or np.any(step <= 0):
        raise MeasureError("the sweep must rise in at least three points")
    gm, g2, g3 = (np.full(voltage.size, np.nan) for _ in range(3))
    for index, centre in enumerate(voltage):
        if centre - half_window < voltage[0] or centre + half_window > voltage[-1]:
            continue
        near = np.abs(voltage - centre) <= half_window * (1 + 1e-9)
        if np.count_nonzero(near) <= degree:
            raise MeasureError(f"only {np.count_nonzero(near)} points within {half_window:g} V")
        fit = np.polynomial.polynomial.polyfit(voltage[near] - centre, current[near], degree)
        gm[index], g2[index], g3[index] = fit[1], fit[2], fit[3]
    if np.all(np.isnan(g3)):
        raise MeasureError(f"the sweep is shorter than {2 * half_window:g} V")
    return gm, g2, g3


def at(voltage, values, point):
    """Value at point, from the fitted points around it."""
    valid = ~np.isnan(values)
    if not voltage[valid][0] <= point <= voltage[valid][-1]:
        raise MeasureError(f"{point:.4f} V lies outside the fitted sweep")
    return float(np.interp(point, voltage[valid], values[valid]))


def falling_crossing(voltage, values, target):
    """Lowest voltage at which values first fall to target from above."""
    valid = np.flatnonzero(~np.isnan(values))
    for left, right in zip(valid[:-1], valid[1:]):
        if values[left] > target >= values[right]:
            fraction = (target - values[left]) / (values[right] - values[left])
            return float(voltage[left] + fraction * (voltage[right] - voltage[left]))
    raise MeasureError(f"g3 never falls to {target:.4g} A/V^3 in the sweep")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", help="wrdata file, a relative path taken inside $SIGNOFF_DIR when set")
    args = parser.parse_args()
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.sweep

    scale_name, voltage, data = read_wrdata(path)
    expect_scale(path, scale_name, "v-sweep")
    vb = float(np.median(real_vector(data, "vb_sweep")))

    # CHECK ON THE KNOWN CUBIC
    _, _, cubic_g3 = taylor_coefficients(voltage, real_vector(data, "icubic"))
    worst = np.nanmax(np.abs(cubic_g3 / CUBIC_G3 - 1))
    if worst > 1e-3:
        raise MeasureError(f"g3 of the known cubic is off by {worst:.2e} of its value")

    # INPUT PAIR AT vb
    main_gm, main_g2, main_g3 = taylor_coefficients(voltage, real_vector(data, "imain"))
    main_peak = int(np.nanargmax(main_g3))
    null = falling_crossing(voltage[main_peak:], main_g3[main_peak:], 0)
    print(f"vb_v = {vb:.4f}")
    print(f"pair_gm_ms = {PAIR_FINGERS * at(voltage, main_gm, vb) * 1e3:.3f}")
    print(f"pair_g2 = {PAIR_FINGERS * at(voltage, main_g2, vb):.4f}")
    print(f"pair_g3 = {PAIR_FINGERS * at(voltage, main_g3, vb):.4f}")
    print(f"pair_g3_null_mv = {(null - vb) * 1e3:.1f}")
    print(f"cubic_error = {worst:.2e}")

    # AUXILIARY CANDIDATES
    # one finger of 1 um each, g3 in mA/V^3: the peak in weak inversion and the null as
    # offsets below vb, the current at the peak, and g3 at fixed offsets and at one density
    for name in ("aux15", "aux50"):
        current = real_vector(data, f"i{name}")
        _, _, aux_g3 = taylor_coefficients(voltage, current)
        peak = int(np.nanargmax(aux_g3))
        aux_null = falling_crossing(voltage[peak:], aux_g3[peak:], 0)
        print(f"{name}_peak_g3 = {aux_g3[peak] * 1e3:.4f}")
        print(f"{name}_peak_offset_mv = {(vb - voltage[peak]) * 1e3:.1f}")
        print(f"{name}_peak_ua = {current[peak] * 1e6:.3f}")
        print(f"{name}_null_offset_mv = {(vb - aux_null) * 1e3:.1f}")
        for offset in OFFSETS_MV:
            print(f"{name}_g3_at_{offset}mv = {at(voltage, aux_g3, vb - offset / 1e3) * 1e3:.4f}")
        gate = float(np.interp(DENSITY, current, voltage))
        print(f"{name}_g3_at_density = {at(voltage, aux_g3, gate) * 1e3:.4f}")
        print(f"{name}_density_offset_mv = {(vb - gate) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

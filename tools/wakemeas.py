import math

import numpy as np

from tools.spicedata import MeasureError, expect_scale, read_wrdata, real_vector

SAMPLES_PER_PERIOD = 64
WAKE_VECTORS = ("vod", "idd", "iref", "ready", "vgp", "vgn")
AUX_VECTORS = ("vgauxp", "vgauxn")
LARGER_IS_WORSE = ("wake_ns", "power_mw", "release_ns", "gate_error_mv", "aux_gate_error_mv")


def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop] of a waveform on a nonuniform grid."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1])) / 2 / (stop - start))


def envelope(time, values, start, f0):
    """Start time and amplitude at f0 of every whole period from start to the record end."""
    period = 1 / f0
    cycles = int((time[-1] - start) / period)
    phase = np.arange(SAMPLES_PER_PERIOD) / SAMPLES_PER_PERIOD
    starts = start + period * np.arange(cycles)
    samples = np.interp(starts[:, None] + period * phase, time, values)
    amplitude = 2 / SAMPLES_PER_PERIOD * np.abs(samples @ np.exp(-2j * np.pi * phase))
    return starts, amplitude


def gate_error(time, wave, names, release, settle_start):
    """Largest distance of the named gate nodes at release from their means over the settled window."""
    return max(abs(np.interp(release, time, wave[name]) - window_mean(time, wave[name], settle_start, time[-1]))
               for name in names)


def measure_wake(path, t_en, emf_amplitude, vdd, f0=2.44e9, settle_ns=40, aux=False):
    """Wake figures of one enable transient, with t_en in seconds.

    The envelope is the f0 amplitude of each whole period from t_en on, and the
    settled amplitude is its mean over the last settle_ns of the record. wake_ns
    runs from t_en to the end of the last period outside 1 dB of the settled
    amplitude, and is 0 when every period from t_en on lies within 1 dB. With aux
    the record must hold the auxiliary gates as well, and their error is returned.
    """
    if emf_amplitude <= 0 or vdd <= 0:
        raise MeasureError("emf_amplitude and vdd must be positive")
    scale_name, time, data = read_wrdata(path)
    expect_scale(path, scale_name, "time")
    wave = {name: real_vector(data, name) for name in WAKE_VECTORS + (AUX_VECTORS if aux else ())}

    # RECORD LENGTH
    period = 1 / f0
    settle = settle_ns * 1e-9
    if t_en < time[0]:
        raise MeasureError(f"{path}: enable at {t_en * 1e9:g} ns lies before the record starts")
    if time[-1] - t_en < settle + period:
        raise MeasureError(
            f"{path}: record ends {(time[-1] - t_en) * 1e9:g} ns after enable, "
            f"the {settle_ns:g} ns settled window and one period after enable need more")
    settle_start = time[-1] - settle

    # ENVELOPE AND WAKE TIME
    starts, amplitude = envelope(time, wave["vod"], t_en, f0)
    in_window = starts >= settle_start
    if not np.any(in_window):
        raise MeasureError(f"{path}: no whole period of f0 inside the {settle_ns:g} ns settled window")
    settled = float(np.mean(amplitude[in_window]))
    if settled <= 0:
        raise MeasureError(f"{path}: no output at {f0 / 1e9:g} GHz in the settled window")
    low, high = settled * 10 ** (-1 / 20), settled * 10 ** (1 / 20)
    outside = np.flatnonzero((amplitude < low) | (amplitude > high))
    wake = (outside[-1] + 1) * period if outside.size else 0.0

    # POWER
    current = (window_mean(time, wave["idd"], settle_start, time[-1])
               + window_mean(time, wave["iref"], settle_start, time[-1]))

    # RELEASE AND GATE ERROR
    threshold = vdd / 2
    ready = wave["ready"]
    rising = np.flatnonzero((ready[:-1] < threshold) & (ready[1:] >= threshold))
    slope = (time[rising + 1] - time[rising]) / (ready[rising + 1] - ready[rising])
    crossings = time[rising] + (threshold - ready[rising]) * slope
    crossings = crossings[crossings >= t_en]
    if not crossings.size:
        raise MeasureError(f"{path}: ready never rises through {threshold:g} V after enable")
    release = float(crossings[0])

    result = {
        "wake_ns": float(wake) * 1e9,
        "gain_db": 20 * math.log10(settled / emf_amplitude),
        "power_mw": vdd * current * 1e3,
        "release_ns": (release - t_en) * 1e9,
        "gate_error_mv": float(gate_error(time, wave, ("vgp", "vgn"), release, settle_start)) * 1e3,
    }
    if aux:
        result["aux_gate_error_mv"] = float(gate_error(time, wave, AUX_VECTORS, release, settle_start)) * 1e3
    return result


def worse(a, b):
    """Worse of two wake results figure by figure (the lower gain, the larger of the rest)."""
    if set(a) != set(b):
        raise MeasureError(f"wake results with different figures: {sorted(set(a) ^ set(b))}")
    result = {name: max(a[name], b[name]) for name in LARGER_IS_WORSE if name in a}
    result["gain_db"] = min(a["gain_db"], b["gain_db"])
    return result

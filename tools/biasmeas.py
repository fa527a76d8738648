import numpy as np

from tools.spicedata import MeasureError, expect_scale, read_wrdata, real_vector, vector

RETURN_VECTOR = "vx"
PROBE_VECTOR = "ip"


def _complex(data, name):
    values = vector(data, name)
    if not np.iscomplexobj(values):
        where = getattr(data, "path", "data")
        raise MeasureError(f"{where}: vector '{name}' is real, a complex AC vector is needed")
    return values


def loop_gain(return_voltage, probe_current):
    """Loop gain from the two runs of a double injection, Middlebrook's T, positive for negative feedback.

    The 0 V probe source runs from the return side x to the forward input y of the loop, and a
    current source injects into x. return_voltage is v(x) with 1 V in the probe and no current,
    probe_current is the current through the probe from x to y with 1 A injected and 0 V in the
    probe. The voltage and current loop gains combine as (Tv Ti - 1) / (Tv + Ti + 2).
    """
    vx = np.asarray(return_voltage, dtype=complex)
    ip = np.asarray(probe_current, dtype=complex)
    if vx.shape != ip.shape or vx.ndim != 1:
        raise MeasureError("the two injection runs must be 1-D of equal length")
    if np.any(vx == 1) or np.any(ip == 0):
        raise MeasureError("an injection run returned a degenerate value, the probe is not in a loop")
    voltage_gain = -vx / (vx - 1)
    current_gain = (1 - ip) / ip
    denominator = voltage_gain + current_gain + 2
    if np.any(denominator == 0):
        raise MeasureError("the voltage and current loop gains cancel, the loop gain is undefined")
    return (voltage_gain * current_gain - 1) / denominator


def read_loop(voltage_path, current_path):
    """Frequency and loop gain from the wrdata files of the voltage and current injection runs."""
    sweeps = []
    for path, name in ((voltage_path, RETURN_VECTOR), (current_path, PROBE_VECTOR)):
        scale_name, freq, data = read_wrdata(path)
        expect_scale(path, scale_name, "frequency")
        sweeps.append((freq, _complex(data, name)))
    (freq, vx), (other, ip) = sweeps
    if freq.shape != other.shape or not np.allclose(freq, other, rtol=1e-9, atol=0):
        raise MeasureError(f"{voltage_path} and {current_path} hold different frequency sweeps")
    return freq, loop_gain(vx, ip)


def phase_margin(freq, gain):
    """Phase margin of a loop gain, as (least margin in degrees, its unity-gain frequency, DC loop gain).

    The phase is unwrapped from the lowest frequency, where a loop of negative feedback sits near
    0 degrees, and the margin is 180 degrees plus the phase at each downward unity crossing,
    interpolated in log frequency. A loop whose gain stays under 1 at every frequency has no
    crossing and returns (None, None, DC gain): it cannot ring.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise MeasureError("frequency and loop gain must be 1-D of equal length, at least 3 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasureError("frequency or loop gain holds NaN or inf")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("the sweep must rise through positive frequencies")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees, so the loop is not one of negative "
                           "feedback or the probe runs the wrong way")
    level = np.log(magnitude)
    crossings = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if not crossings.size:
        if level[0] < 0 and np.all(level < 0):
            return None, None, float(magnitude[0])
        raise MeasureError(f"the loop gain is still {magnitude[-1]:.3g} at the sweep end, {freq[-1]:g} Hz")
    margins = []
    for index in crossings:
        share = level[index] / (level[index] - level[index + 1])
        at = float(np.exp(np.log(freq[index]) + share * np.log(freq[index + 1] / freq[index])))
        margins.append((180 + float(phase[index] + share * (phase[index + 1] - phase[index])), at))
    margin, at = min(margins)
    return margin, at, float(magnitude[0])


def value_at(freq, values, at):
    """Magnitude of a response at a frequency, linear between the two bracketing points."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(values))
    if freq.ndim != 1 or freq.shape != magnitude.shape or freq.size < 2:
        raise MeasureError("frequency and response must be 1-D of equal length, at least 2 points")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the sweep must rise through distinct frequencies")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(np.interp(at, freq, magnitude))


def impedance_file(path, name, points):
    """Impedance magnitudes at the given frequencies from a run that injects 1 A AC into the node."""
    scale_name, freq, data = read_wrdata(path)
    expect_scale(path, scale_name, "frequency")
    voltage = _complex(data, name)
    return {at: value_at(freq, voltage, at) for at in points}


def settle_time(time, values, start, band, settled_window, until=None):
    """Time from start until a waveform last enters a band around its settled level.

    The settled level is the time-weighted mean over the last settled_window of the record. The
    result is 0 when the waveform lies within the band from start on. With until, only the record
    up to that time counts, and the result is None when the waveform lies outside the band at
    that time. Without it the record must hold the settled window wholly after the last exit.
    Returns (time, settled level).
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise MeasureError("time and waveform must be 1-D of equal length, at least 3 points")
    if band <= 0 or settled_window <= 0:
        raise MeasureError("the band and the settled window must be positive")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    window_start = time[-1] - settled_window
    if not time[0] <= start < window_start:
        raise MeasureError(f"start at {start:g} s leaves no settled window of {settled_window:g} s in the record")
    if until is not None and not start < until <= window_start:
        raise MeasureError(f"until at {until:g} s must lie after start and before the settled window")
    inside = time > window_start
    grid = np.concatenate(([window_start], time[inside]))
    samples = np.interp(grid, time, values)
    settled = float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1])) / 2 / settled_window)

    end = time[-1] if until is None else until
    if until is not None and abs(np.interp(until, time, values) - settled) > band:
        return None, settled
    outside = np.flatnonzero((time >= start) & (time <= end) & (np.abs(values - settled) > band))
    if not outside.size:
        return 0.0, settled
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("the waveform is outside the band at the record end")
    if until is None and time[last] >= window_start:
        raise MeasureError("the waveform leaves the band inside the settled window, the record is too short")
    # the crossing back into the band, linear between the samples
    edge = settled + band * np.sign(values[last] - settled)
    share = (values[last] - edge) / (values[last] - values[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start), settled


def settle_file(path, name, start, band, settled_window, until=None):
    scale_name, time, data = read_wrdata(path)
    expect_scale(path, scale_name, "time")
    return settle_time(time, real_vector(data, name), start, band, settled_window, until)


def rising_edge(time, values, threshold, after):
    """Time of the first rise through threshold after a given time, linear between samples."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    rising = np.flatnonzero((values[:-1] < threshold) & (values[1:] >= threshold))
    slope = (time[rising + 1] - time[rising]) / (values[rising + 1] - values[rising])
    crossings = time[rising] + (threshold - values[rising]) * slope
    crossings = crossings[crossings >= after]
    if not crossings.size:
        raise MeasureError(f"the waveform never rises through {threshold:g} after {after:g} s")
    return float(crossings[0])


def worst(named, larger_is_worse=True):
    """The name and value of the worst of several figures; a tie goes to the first name in order."""
    if not named:
        raise MeasureError("no figure to compare")
    for name, value in named.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    pick = max if larger_is_worse else min
    name = pick(sorted(named), key=lambda each: named[each])
    return name, named[name]

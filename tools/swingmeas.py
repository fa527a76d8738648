import numpy as np

from tools.spicedata import MeasureError, expect_scale, read_wrdata, real_vector


def largest_terminal_voltage(path, devices, start=0.0):
    """Largest voltage between any two terminals of each device, from start to the record end.

    devices maps a device name to its terminal vectors. A terminal named "0" is ground.
    Returns, for each device, (volts, time, first terminal, second terminal).
    """
    scale_name, time, data = read_wrdata(path)
    expect_scale(path, scale_name, "time")
    inside = time >= start
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"{path}: fewer than 3 points after {start * 1e9:g} ns")

    results = {}
    for device, terminals in devices.items():
        if len(terminals) < 2:
            raise MeasureError(f"device {device} needs at least two terminals")
        waves = {name: (np.zeros(np.count_nonzero(inside)) if name == "0"
                        else real_vector(data, name)[inside]) for name in terminals}
        best = None
        for first, name_a in enumerate(terminals):
            for name_b in terminals[first + 1:]:
                across = np.abs(waves[name_a] - waves[name_b])
                index = int(np.argmax(across))
                if best is None or across[index] > best[0]:
                    best = (float(across[index]), float(time[inside][index]), name_a, name_b)
        results[device] = best
    return results

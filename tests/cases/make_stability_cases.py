#!/usr/bin/env python3
import cmath
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_cases import write  # noqa: E402

PORT_OHMS = 100.0
EMF = 1.0
SWEEP = np.logspace(8, 10, 51)  # as ac dec 25 0.1g 10g

# UNILATERAL, S12 = 0
# mu is 1/|S22|, least at the S22 peak, which sits on a sweep point
UNILATERAL_PEAK = 10 ** 9.48
UNILATERAL_Q = 4
UNILATERAL_S22 = 0.8
UNSTABLE_S22 = 1.25
UNILATERAL_S11 = 0.3

# MATCHED 6 DB ATTENUATOR
ATTENUATOR_S21 = 0.5

# BILATERAL
BILATERAL_S11 = 0.5
BILATERAL_S22 = 0.4
BILATERAL_S12 = 0.1
BILATERAL_S21 = 4.0


def unilateral(freq, s22_peak=UNILATERAL_S22):
    detuning = freq / UNILATERAL_PEAK - UNILATERAL_PEAK / freq
    s11 = UNILATERAL_S11 * cmath.exp(-2j * math.pi * freq * 20e-12)
    s21 = 3 * cmath.exp(-2j * math.pi * freq * 100e-12)
    s22 = s22_peak / complex(1, UNILATERAL_Q * detuning)
    return np.array([[s11, 0], [s21, s22]])


def unstable(freq):
    return unilateral(freq, UNSTABLE_S22)


def attenuator(freq):
    return np.array([[0, ATTENUATOR_S21], [ATTENUATOR_S21, 0]], dtype=complex)


def bilateral(freq):
    turn = 2 * math.pi * freq * 50e-12
    return np.array([[BILATERAL_S11 * cmath.exp(1j * turn), BILATERAL_S12 * cmath.exp(-0.5j * turn)],
                     [BILATERAL_S21 * cmath.exp(-2j * turn), BILATERAL_S22 * cmath.exp(-1j * turn)]])


NETWORKS = {"unilateral": unilateral, "unstable": unstable, "attenuator": attenuator, "bilateral": bilateral}


def port_voltages(s, drive):
    """Port voltages with an EMF behind PORT_OHMS at the driven port and PORT_OHMS at the other.

    Solved as a circuit on the impedance matrix, not through the wave relations.
    """
    identity = np.eye(2)
    impedance = PORT_OHMS * (identity + s) @ np.linalg.inv(identity - s)
    emf = np.zeros(2, dtype=complex)
    emf[drive] = EMF
    current = np.linalg.solve(impedance + PORT_OHMS * identity, emf)
    return impedance @ current


def rows(network, drive, frequencies):
    table = []
    for freq in frequencies:
        v1, v2 = port_voltages(network(freq), drive)
        table.append((freq, v1.real, v1.imag, v2.real, v2.imag))
    return table


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    names = ["frequency", "v1", "v1", "v2", "v2"]
    for name, network in NETWORKS.items():
        for drive in (0, 1):
            write(folder / f"generated_twoport_{name}_port{drive + 1}.txt", names,
                  rows(network, drive, SWEEP))
    for drive in (0, 1):
        write(folder / f"generated_twoport_unilateral_descending_port{drive + 1}.txt", names,
              rows(unilateral, drive, SWEEP[::-1]))


if __name__ == "__main__":
    main()

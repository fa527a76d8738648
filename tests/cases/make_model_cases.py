#!/usr/bin/env python3
"""Writes the synthetic block-run cases of the model's parameter derivation into this folder.

The tests read the constants below to get the known answers.
"""
import math
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_cases import snapped, write  # noqa: E402

SEED = 2441
BOLTZMANN = 1.380649e-23

# PASSIVES
SHUNT_C = 0.8765e-12
SHUNT_G = 91.5e-6
COIL_L = 3.0e-9
COIL_R = 5.75

# CORE
GM0 = 13.8e-3
F_IN = 2.50e9
Q_IN = 0.95
NOISE_FACTOR = 1.91

# DETECTOR
DETECTOR_F0 = 0.5e9  # a slow tone keeps the file small
DETECTOR_AMPLITUDE = 0.06
DETECTOR_LEVEL = 0.9289
DETECTOR_RISE = 0.10  # V, settles from LEVEL - RISE
DETECTOR_TAU = 4e-9
DETECTOR_RIPPLE = 1e-3  # V at twice the tone
DETECTOR_DRIFT = 3e-3  # V over the record, on the drifting reading
DETECTOR_END = 60e-9
VB_LEVEL = 0.7638

# MODEL TESTBENCH REPORT
REPORT_GAINS = (16.05, 16.62, 17.23, 17.77, 18.28, 18.69, 18.99, 19.15,
                19.07, 18.91, 18.58, 18.19, 17.61, 17.10, 16.49, 15.93)
REPORT_PEAKS = (2.6631, 2.6340, 2.6032, 2.5760, 2.5458, 2.5205, 2.4936, 2.4698,
                2.4422, 2.4199, 2.3961, 2.3751, 2.3515, 2.3317, 2.3104, None)
REPORT_PICK = 7
REPORT_SPREAD_MV = 5.432
REPORT_NF_DB = 2.974
REPORT_DETECTOR_MV = 0.2029
REPORT_WAKE = {"early": (126.0, 127.97), "late": (155.25, 157.22)}
REPORT_MODE = (1, 5)  # lin, lin_trim
REPORT_NOISE = ((1, 7), (1, 6), (0, 0))  # pass and code of each run after the first


def frequencies(rng):
    freqs = [2.0e9]
    while freqs[-1] < 2.9e9:
        freqs.append(snapped(min(freqs[-1] + 5e6 + 10e6 * rng.random(), 2.9e9)))
    return freqs


def transconductance(freq):
    """Drain current over EMF behind a series input resonance, with the gate capacitance's -j."""
    detuning = freq / F_IN - F_IN / freq
    return -1j * GM0 * (F_IN / freq) / complex(1, Q_IN * detuning)


def passive_rows(freqs):
    rows = []
    for freq in freqs:
        w = 2 * math.pi * freq
        rows.append((freq, SHUNT_G, w * SHUNT_C, COIL_R, w * COIL_L))
    return rows


def core_rows(freqs):
    return [(freq, transconductance(freq).real, transconductance(freq).imag) for freq in freqs]


def noise_rows(freqs):
    density = math.sqrt(NOISE_FACTOR * 4 * BOLTZMANN * 290 * 100)
    return [(freq, density * (1 + 0.3 * (freq / 2.44e9 - 1)), 1e-8) for freq in freqs]


def detector_rows(rng):
    rows = []
    time = 0.0
    while time <= DETECTOR_END:
        settle = (DETECTOR_LEVEL - DETECTOR_RISE * math.exp(-time / DETECTOR_TAU)
                  + DETECTOR_RIPPLE * math.cos(4 * math.pi * DETECTOR_F0 * time))
        drifting = settle + DETECTOR_DRIFT * time / DETECTOR_END
        side = 1.8 + DETECTOR_AMPLITUDE * math.sin(2 * math.pi * DETECTOR_F0 * time + 0.2)
        rows.append((time, settle, side, drifting, VB_LEVEL))
        time = snapped(time + 40e-12 * (1 + 0.3 * (2 * rng.random() - 1)))
    return rows


def report_lines():
    lines = [f"mode lin={REPORT_MODE[0]} lin_trim={REPORT_MODE[1]}",
             f"tester pass=1 code={REPORT_PICK} fault=none spread_mv={REPORT_SPREAD_MV:.4f}"]
    for code, (gain, peak) in enumerate(zip(REPORT_GAINS, REPORT_PEAKS)):
        lines.append(f"gain code={code} gain_db={gain:.4f} peak_ghz=" + ("none" if peak is None else f"{peak:.5f}"))
    lines += [f"model best={REPORT_PICK}",
              f"nf code={REPORT_PICK} nf_db={REPORT_NF_DB:.4f}",
              f"detector code={REPORT_PICK} mv_per_0p1db={REPORT_DETECTOR_MV:.5f}"]
    for case, (release, wake) in REPORT_WAKE.items():
        lines.append(f"wake case={case} release_ns={release:.3f} wake_ns={wake:.3f}")
    for run, (passed, code) in enumerate(REPORT_NOISE):
        lines.append(f"noise run={run} pass={passed} code={code}")
    lines += ["end", "model/model_tb.sv:204: $finish called at 35125000 (1ps)"]
    return lines


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    rng = random.Random(SEED)
    freqs = frequencies(rng)

    names = ["frequency", "y", "y", "z", "z"]
    write(folder / "generated_passives_ascending.txt", names, passive_rows(freqs))
    write(folder / "generated_passives_descending.txt", names, passive_rows(freqs)[::-1])
    names = ["frequency", "isc_p", "isc_p"]
    write(folder / "generated_core_gm_ascending.txt", names, core_rows(freqs))
    write(folder / "generated_core_gm_descending.txt", names, core_rows(freqs)[::-1])
    write(folder / "generated_core_noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"],
          noise_rows(freqs))
    write(folder / "generated_detector.txt", ["time", "atest", "outp", "atest_drifting", "atest_vb"],
          detector_rows(rng))
    (folder / "generated_model_report.txt").write_text("\n".join(report_lines()) + "\n")


if __name__ == "__main__":
    main()

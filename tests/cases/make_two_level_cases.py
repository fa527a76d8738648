#!/usr/bin/env python3
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_cases import WIDE_END, WIDE_F1, WIDE_F2, WIDE_RAMP, two_tone_rows, write  # noqa: E402

SEED = 2445

# TONES AND IM3 AT THE LOW LEVEL
# the lower product is the worse side; doubling the EMF doubles the tones
LEVEL_EMF = 0.02
LEVEL_TONES = (0.30, 0.24)
LEVEL_IM3 = (1.2e-3, 0.3e-3)
CUBIC = 8  # IM3 growth for twice the EMF at 3 dB/dB
SQUARE = 4  # the same at 2 dB/dB


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    rng = random.Random(SEED)
    steps = [(WIDE_END, 10e-12, 0.3)]
    doubled = tuple(2 * tone for tone in LEVEL_TONES)
    cases = {
        "low": (LEVEL_TONES, LEVEL_IM3),
        "high": (doubled, tuple(CUBIC * im3 for im3 in LEVEL_IM3)),
        "high_slope2": (doubled, tuple(SQUARE * im3 for im3 in LEVEL_IM3)),
    }
    for name, (tones, im3) in cases.items():
        write(folder / f"generated_two_level_{name}.txt", ["time", "vod"],
              two_tone_rows(rng, WIDE_F1, WIDE_F2, tones, im3, WIDE_RAMP, WIDE_END, steps))


if __name__ == "__main__":
    main()

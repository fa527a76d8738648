#!/usr/bin/env python3
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
CENTRE_GHZ = 2.44
CODES = (1, 14)

# figure, heading, unit, how far a value lies toward its bad side (larger is worse)
FIGURES = [
    ("gain_db", "Gain at 2.44 GHz", "dB", lambda value: -value),
    ("nf_db", "Noise figure", "dB", lambda value: value),
    ("peak_ghz", "Gain peak, trimmed code", "GHz", lambda value: abs(value - CENTRE_GHZ)),
    ("trim_code", "Trimmed code", "", lambda value: -min(value - CODES[0], CODES[1] - value)),
]


class TableError(RuntimeError):
    pass


def read_figures(log):
    figures = {}
    try:
        lines = log.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{log}: cannot read the sample's output ({error.strerror})") from None
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise TableError(f"{log}: '{line.strip()}' has no number") from None
        if not math.isfinite(value):
            raise TableError(f"{log}: '{line.strip()}' is not finite")
        figures[match.group(1)] = value
    return figures


def samples(run, bench):
    """Figures of each mismatch sample of one run, by sample number, and the run's corner."""
    folder = Path(run) / "spec" / bench
    found, corners = {}, set()
    for path in sorted(folder.glob("*_sample_*")):
        match = SAMPLE.match(path.name)
        if not match:
            continue
        logs = [path / name for name in ("command.log", "run.log") if (path / name).is_file()]
        if not logs:
            raise TableError(f"{path}: no command.log or run.log")
        corners.add(match.group(1))
        figures = read_figures(logs[0])
        missing = [name for name, *_ in FIGURES if name not in figures]
        if missing:
            raise TableError(f"{logs[0]}: no {', '.join(missing)}")
        found[int(match.group(2))] = figures
    if not found:
        raise TableError(f"{folder}: no mismatch samples")
    if len(corners) != 1:
        raise TableError(f"{folder}: samples of {len(corners)} corners")
    return corners.pop(), found


def rows(corner, found):
    table = []
    for name, heading, unit, badness in FIGURES:
        values = {number: figures[name] for number, figures in found.items()}
        least = min(values, key=lambda number: (values[number], number))
        greatest = max(values, key=lambda number: (values[number], -number))
        worst = max(values, key=lambda number: (badness(values[number]), -number))
        spread = statistics.pstdev(values.values())
        table.append([corner, heading + (f" ({unit})" if unit else ""), str(len(values)),
                      f"{values[least]:.5g} ({least})", f"{statistics.fmean(values.values()):.5g}",
                      f"{values[greatest]:.5g} ({greatest})", f"{spread:.3g}", f"{values[worst]:.5g} ({worst})"])
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="The rf bench's figures over mismatch samples, with the worst sample of each.")
    parser.add_argument("runs", nargs="+", help="signoff sim --out folders of the bench's mismatch runs")
    parser.add_argument("--bench", default="rf")
    args = parser.parse_args(argv)
    try:
        table = []
        for run in args.runs:
            table += rows(*samples(run, args.bench))
    except TableError as error:
        print(f"mismatch_table: {error}", file=sys.stderr)
        return 1
    print("| Corner | Figure | Samples | Least (sample) | Mean | Greatest (sample) | Sigma | Worst (sample) |")
    print("|---|---|---|---|---|---|---|---|")
    for line in table:
        print("| " + " | ".join(line) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

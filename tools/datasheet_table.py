#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

TYPICAL = "tt"
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
CSV_HEADER = ["row", "where", "value", "unit", "netlist"]

# benches whose figures come from no transistor netlist of their own run
NON_NETLIST_SOURCES = {"model": "model", "seq": "logic, Icarus", "flow": "logic, stock flow"}
KIT_CELL_PREFIX = "sky130_fd_sc_hd__"


class TableError(RuntimeError):
    pass


# ROWS
def load_rows(config, group=None, seen=None):
    """Every [[spec]] row of a configuration and the files that it includes, in file order.

    Rows from a locked limits file are the specification's, the others the project's own.
    """
    config = Path(config)
    seen = set() if seen is None else seen
    if config.resolve() in seen:
        raise TableError(f"{config}: included twice")
    seen.add(config.resolve())
    try:
        data = tomllib.loads(config.read_text())
    except OSError as error:
        raise TableError(f"{config}: cannot read the configuration ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{config}: {error}") from None

    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += load_rows(include, group, seen)
    own_group = "specification" if config.name.endswith(".limits.toml") else "project"
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise TableError(f"{config}: a [[spec]] row without name or figure")
        rows.append({**spec, "group": own_group, "config": config.name.split(".")[0]})
    return rows


# RUNS
def read_values(run):
    """Rows of a run's spec/values.csv as (row, where, value, unit)."""
    path = Path(run) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"{path}: cannot read the run's values ({error.strerror})") from None
    if not lines or lines[0] != CSV_HEADER:
        raise TableError(f"{path}: the header is not {','.join(CSV_HEADER)}")
    if len(lines) < 2:
        raise TableError(f"{path}: no values")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(CSV_HEADER):
            raise TableError(f"{path}: line {number} has {len(fields)} fields, {len(CSV_HEADER)} are needed")
        try:
            value = float(fields[2])
        except ValueError:
            raise TableError(f"{path}: line {number} has a non-numeric value '{fields[2]}'") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: line {number} holds NaN or inf")
        values.append((fields[0], fields[1], value, fields[3]))
    return values


def source(run, bench):
    """Which cells of a run were extracted, from the netlists that signoff simulated."""
    if bench in NON_NETLIST_SOURCES:
        return NON_NETLIST_SOURCES[bench]
    folder = Path(run) / "netlists"
    netlists = sorted(path.name for path in folder.glob("*.spice"))
    if not netlists:
        raise TableError(f"{folder}: no netlists, so the run's source is unknown")
    extracted = [name[:-len(".spice")] for name in netlists if ".schematic." not in name]
    # the routed sequencer's kit cells, named as one group
    blocks = [name for name in extracted if not name.startswith(KIT_CELL_PREFIX)]
    if len(blocks) < len(extracted):
        blocks.append("the sequencer's kit cells")
    return f"{', '.join(blocks)} extracted" if blocks else "schematic"


def collect(runs, rows):
    """Values of each row by place, where a place is a corner or (corner, sample)."""
    bench_of = {row["name"]: row["figure"].split(".")[0] for row in rows}
    values, sources = {}, {}
    for run in runs:
        for name, where, value, _ in read_values(run):
            if name not in bench_of:
                raise TableError(f"{run}: row '{name}' is in no configuration given")
            sample = SAMPLE.match(where)
            place = (sample.group(1), int(sample.group(2))) if sample else where
            known = values.setdefault(name, {})
            if place in known and known[place] != value:
                raise TableError(f"{run}: row '{name}' at {where} is {value:g} here and "
                                 f"{known[place]:g} in another run")
            known[place] = value
            sources.setdefault(name, set()).add(source(run, bench_of[name]))
    return values, sources


# TABLE
def number(value):
    return format(value, ".5g")


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}"
    elif "min" in row:
        text = f"at least {number(row['min'])}"
    elif "max" in row:
        text = f"at most {number(row['max'])}"
    else:
        raise TableError(f"row '{row['name']}' has neither min nor max")
    if row.get("samples"):
        text += f", {row['samples']} samples"
    if row.get("corners"):
        text += f", {', '.join(row['corners'])}"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def summary(row, values):
    """Least, typical and greatest of a row, each with where it was seen.

    A row with samples takes its mismatch samples, and their mean is the typical figure.
    Any other row takes its corner runs, and the typical figure is the one at tt.
    """
    if row.get("samples"):
        found = {place: value for place, value in values.items() if isinstance(place, tuple)}
        if not found:
            return None
        label = {place: f"sample {place[1]}" for place in found}
        typical = sum(found.values()) / len(found)
        typical_text = f"{number(typical)} (mean of {len(found)})"
    else:
        found = {place: value for place, value in values.items() if isinstance(place, str)}
        if not found:
            return None
        label = {place: place for place in found}
        typical_text = number(found[TYPICAL]) if TYPICAL in found else "not run"
    least = min(found, key=lambda place: (found[place], str(place)))
    greatest = max(found, key=lambda place: (found[place], str(place)))
    return {
        "min": f"{number(found[least])} ({label[least]})",
        "typical": typical_text,
        "max": f"{number(found[greatest])} ({label[greatest]})",
    }


def render(rows, values, sources, pending):
    lines = ["| Row | Unit | Limit | Min | Typical (tt) | Max | Source |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        figures = summary(row, values.get(name, {}))
        if figures is None:
            bench = row["figure"].split(".")[0]
            listed = f"{row['config']}:spec:{name}" in pending
            note = f"not run yet, awaits the {bench} bench" + (" (signoff/pending)" if listed else "")
            cells = ["", "", "", note]
        else:
            cells = [figures["min"], figures["typical"], figures["max"], "; ".join(sorted(sources[name]))]
        lines.append(f"| {name} | {row.get('unit', '')} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return lines


def pending_keys(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read the pending list ({error.strerror})") from None
    return {line.split()[0] for line in text.splitlines() if line.strip()}


def replace_block(text, name, lines):
    """Put lines between the begin and end markers of the named table."""
    begin = f"<!-- table {name}: generated by tools/datasheet_table.py, edit the generator and not this table -->"
    end = f"<!-- end of table {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"the document needs one '{begin}' line followed by one '{end}' line")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet tables of every row from signoff sim runs.")
    parser.add_argument("--config", action="append", required=True, help="signoff configuration with rows")
    parser.add_argument("--pending", required=True, help="signoff/pending")
    parser.add_argument("--record", required=True, help="one line that names the runs")
    parser.add_argument("--doc", required=True, help="document with the table markers")
    parser.add_argument("runs", nargs="+", help="run folders left by signoff sim --out")
    args = parser.parse_args(argv)

    try:
        rows = [row for config in args.config for row in load_rows(config)]
        names = [row["name"] for row in rows]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise TableError(f"row {', '.join(twice)} is defined in more than one place")
        values, sources = collect(args.runs, rows)
        pending = pending_keys(args.pending)
        record = Path(args.record).read_text().strip()
        if not record:
            raise TableError(f"{args.record}: empty run record")
        document = Path(args.doc).read_text()
        for group in ("specification", "project"):
            chosen = [row for row in rows if row["group"] == group]
            lines = render(chosen, values, sources, pending) + ["", f"Generated from {record}."]
            document = replace_block(document, group, lines)
    except (TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.doc).write_text(document)
    print(f"wrote the tables of {args.doc} from {len(args.runs)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())

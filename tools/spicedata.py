import math

import numpy as np


class MeasureError(ValueError):
    pass


class Vectors(dict):
    """Vectors of one wrdata file by name, remembering the file for messages."""

    def __init__(self, path, items=()):
        super().__init__(items)
        self.path = path


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns (scale name, scale, vectors) with the rows sorted by the scale.
    A name that appears twice in a row in the header is a complex vector.
    """
    path = str(path)
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the file ({error.strerror})") from None
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # HEADER
    header = lines[0]
    if _is_number(header[0]):
        raise MeasureError(f"{path}: no header line of vector names")
    scale_name = header[0]
    columns = []
    index = 1
    while index < len(header):
        name = header[index]
        is_complex = index + 1 < len(header) and header[index + 1] == name
        if name == scale_name or any(name == known for known, _ in columns):
            raise MeasureError(f"{path}: vector '{name}' named twice in the header")
        columns.append((name, is_complex))
        index += 2 if is_complex else 1
    if not columns:
        raise MeasureError(f"{path}: header names no vector besides '{scale_name}'")

    # ROWS
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} has a non-numeric field") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds NaN or inf")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 3 are needed")

    # SORT AND SPLIT
    table = np.array(rows)
    table = table[np.argsort(table[:, 0], kind="stable")]
    scale = table[:, 0]
    repeated = np.flatnonzero(np.diff(scale) == 0)
    if repeated.size:
        raise MeasureError(f"{path}: {scale_name} value {scale[repeated[0]]:g} appears twice")
    vectors = Vectors(path)
    column = 1
    for name, is_complex in columns:
        if is_complex:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return scale_name, scale, vectors


def vector(data, name):
    if name not in data:
        where = getattr(data, "path", "data")
        have = ", ".join(sorted(data)) or "none"
        raise MeasureError(f"{where}: no vector '{name}' (found: {have})")
    return data[name]


def real_vector(data, name):
    values = vector(data, name)
    if np.iscomplexobj(values):
        where = getattr(data, "path", "data")
        raise MeasureError(f"{where}: vector '{name}' is complex, a real vector is needed")
    return values


def expect_scale(path, scale_name, wanted):
    if scale_name != wanted:
        raise MeasureError(f"{path}: scale is '{scale_name}', '{wanted}' is needed")


def read_sweep(path, wanted="frequency"):
    """Scale and vectors of a wrdata file whose scale must be the one wanted."""
    scale_name, scale, data = read_wrdata(path)
    expect_scale(path, scale_name, wanted)
    return scale, data


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True

# wrdata table reader

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A figure that cannot be computed from the given data."""

    def __init__(self, message, path=None):
        super().__init__(message)
        self.message = message
        self.path = path

    def __str__(self):
        if self.path is None:
            return self.message
        return f"{self.path}: {self.message}"


def _parse_number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_table(path, required=(), min_rows=1, increasing=True):
    """Read a file written by ngspice's wrdata with wr_singlescale and
    wr_vecnames set. Returns numpy arrays keyed by column name. With
    increasing false the first column may start again, as in a table of
    runs."""
    path = Path(path)

    # read the text
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError("file not found", path) from None
    except UnicodeDecodeError:
        raise MeasureError("not a text file", path) from None
    except OSError as error:
        raise MeasureError(f"cannot read ({error.strerror})", path) from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError("file is empty", path)

    # check the header
    names = lines[0][1]
    if all(_parse_number(name) is not None for name in names):
        raise MeasureError("no header line of column names (was wr_vecnames set?)", path)
    for name in names:
        if names.count(name) > 1:
            raise MeasureError(
                f"column '{name}' appears more than once (a complex vector written whole?)", path
            )
    for name in required:
        if name not in names:
            raise MeasureError(
                f"no column '{name}' (header has: {' '.join(names)})", path
            )

    # parse the rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"line {number} has {len(fields)} fields, the header has {len(names)}", path
            )
        values = [_parse_number(field) for field in fields]
        if None in values:
            bad = fields[values.index(None)]
            raise MeasureError(f"line {number}: '{bad}' is not a finite number", path)
        rows.append(values)

    if len(rows) < min_rows:
        raise MeasureError(f"{len(rows)} data rows, at least {min_rows} needed", path)

    data = np.array(rows, dtype=float).reshape(len(rows), len(names))

    # reject a scale that runs backwards
    scale = data[:, 0]
    if increasing and np.any(np.diff(scale) < 0):
        step = int(np.argmax(np.diff(scale) < 0))
        raise MeasureError(
            f"{names[0]} decreases after data row {step + 1} ({scale[step]:g} to {scale[step + 1]:g})",
            path,
        )

    return {name: data[:, index].copy() for index, name in enumerate(names)}


def write_table(path, columns):
    """Write columns in the same layout as wrdata, the first being the scale."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w", encoding="ascii") as stream:
        stream.write(" " + "".join(f"{name:<16s}" for name in names) + "\n")
        for row in data:
            stream.write("".join(f"{value:15.8e} " for value in row) + "\n")

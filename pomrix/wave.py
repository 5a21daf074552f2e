#------------------------------------------------------------------------------
# wave.py  reader for ngspice wrdata tables
#------------------------------------------------------------------------------
"""Tables written by ngspice `wrdata` with wr_singlescale and wr_vecnames set."""

import math
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A table that is missing, empty or not what the bench wrote."""


def _rows(path):
    """Header words and the array of finite numbers below them."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise WaveError(f"{path}: no data rows")
    header = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise WaveError(f"{path}: rows do not match the header of {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise WaveError(f"{path}: a value is not finite")
    return header, rows


def read_table(path, names):
    """Return {name: array} for the scale and each named vector.

    Complex vectors come as two columns under one name and are returned
    complex. Every name must be present, and every value finite.
    """
    header, rows = _rows(path)

    table = {"scale": rows[:, 0], "scale_name": header[0]}
    for name in names:
        columns = [index for index, word in enumerate(header) if word.lower() == name.lower()]
        if len(columns) == 1:
            table[name] = rows[:, columns[0]]
        elif len(columns) == 2:
            table[name] = rows[:, columns[0]] + 1j * rows[:, columns[1]]
        else:
            raise WaveError(f"{path}: vector {name} not in header {header}")
    return table


def require(value, what):
    """Stop on a figure that could not be found."""
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        raise WaveError(f"{what}: not found")
    return value


def read_columns(path):
    """Return (scale, {name: array}) for every real column of a table.

    The scale is the first column; a second copy of it under the same name, as
    wrdata writes for `all`, is dropped. Any other repeated name is an error.
    """
    header, rows = _rows(path)
    columns = {}
    for index, name in enumerate(header[1:], start=1):
        if name == header[0] and np.array_equal(rows[:, index], rows[:, 0]):
            continue
        if name in columns:
            raise WaveError(f"{path}: column {name} appears twice")
        columns[name] = rows[:, index]
    return rows[:, 0], columns

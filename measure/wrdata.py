import math
from pathlib import Path

import numpy as np


class DataError(ValueError):
    """A simulator output file that is missing, empty or malformed."""


def read(path, columns):
    """Return the x axis and `columns` traces of a wrdata file.

    wrdata writes an (x, y) pair for every vector, so a file of n vectors has
    2n columns.  Complex vectors (from .ac) give (x, re, im) triples and are
    read with `complex_columns` instead.
    """
    data = _table(path)
    if data.shape[1] != 2 * columns:
        raise DataError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    x = data[:, 0]
    for index in range(1, columns):
        if not np.array_equal(data[:, 2 * index], x):
            raise DataError(f"{path}: vector {index} has its own x axis")

    # ngspice can write a transient breakpoint more than once, so only the last sample of
    # equal x is kept, the value after the breakpoint
    keep = np.append(x[1:] != x[:-1], True)
    return x[keep], [data[keep, 2 * index + 1] for index in range(columns)]


def complex_columns(path, columns):
    """Return frequency and `columns` complex traces of an .ac wrdata file."""
    data = _table(path)
    if data.shape[1] != 3 * columns:
        raise DataError(f"{path}: expected {3 * columns} columns, found {data.shape[1]}")
    x = data[:, 0]
    return x, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(columns)]


def _table(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: value that is not finite")
        if rows and len(values) != len(rows[0]):
            raise DataError(f"{path}:{number}: {len(values)} columns after {len(rows[0])}")
        rows.append(values)
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two rows of data")
    return np.array(rows)


def record(time, signal, what):
    """`time` and `signal` as float arrays, checked as one transient record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise DataError(f"{what}: time and signal must be equal 1-d arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise DataError(f"{what}: samples that are not finite")
    if np.any(np.diff(time) <= 0):
        raise DataError(f"{what}: time does not increase")
    return time, signal

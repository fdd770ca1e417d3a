"""Reading what the ngspice decks write: wrdata tables and echoed parameters."""

import math
from pathlib import Path

import numpy as np


class BadData(Exception):
    """A data file that is missing, empty, garbled or lacks a vector."""


def read_table(path, complex_pairs=False):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name.

    The first column is the scale (time or frequency). An AC table holds a real and an
    imaginary column for each vector, which complex_pairs joins.
    """
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path}: no such data file")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if len(header) < 2:
        raise BadData(f"{path}: no vector names on the first line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise BadData(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(row) != len(header):
            raise BadData(f"{path}:{number}: {len(row)} numbers where the header names {len(header)}")
        rows.append(row)
    if len(rows) < 2:
        raise BadData(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BadData(f"{path}: a value is not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise BadData(f"{path}: the {header[0]} column does not rise")

    columns = {header[0]: scale}
    if complex_pairs:
        if (len(header) - 1) % 2:
            raise BadData(f"{path}: an AC table needs a real and an imaginary column for each vector")
        for index in range(1, len(header), 2):
            columns[header[index]] = data[:, index] + 1j * data[:, index + 1]
    else:
        for index, name in enumerate(header[1:], start=1):
            columns[name] = data[:, index]
    return columns


def column(table, name):
    """One vector of a table, whatever the case of its name."""
    found = {key.lower(): value for key, value in table.items()}
    if name.lower() not in found:
        raise BadData(f"no vector {name} (only: {', '.join(table)})")
    return found[name.lower()]


def read_values(path, names):
    """Named numbers from a file of 'name value' lines, which a deck writes with echo."""
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path}: no such parameter file")
    values = {}
    for line in path.read_text(errors="replace").split("\n"):
        words = line.split()
        if len(words) == 2:
            try:
                values[words[0].lower()] = float(words[1])
            except ValueError:
                raise BadData(f"{path}: '{line.strip()}' is not a name and a number") from None
        elif words:
            raise BadData(f"{path}: '{line.strip()}' is not a name and a number")
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise BadData(f"{path}: no value for {', '.join(missing)}")
    result = {name: values[name.lower()] for name in names}
    if not all(math.isfinite(value) for value in result.values()):
        raise BadData(f"{path}: a value is not finite")
    return result

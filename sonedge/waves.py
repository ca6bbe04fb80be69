"""Waveform files written by ngspice wrdata."""

import math
from pathlib import Path

import numpy as np


class Waves:
    """Columns of one wrdata file, looked up by header name (any case)."""

    def __init__(self, names, columns, path=None):
        self.names = list(names)
        self.path = path
        self._columns = {name.lower(): column for name, column in zip(self.names, columns)}

    @property
    def t(self):
        return self._columns["time"]

    def __getitem__(self, name):
        try:
            return self._columns[name.lower()]
        except KeyError:
            raise KeyError(f"{self.path}: no column {name!r}, the header has {' '.join(self.names)}") from None

    def __contains__(self, name):
        return name.lower() in self._columns

    def __len__(self):
        return len(self.t)


def read_wrdata(path):
    """Read a file written with wr_singlescale and wr_vecnames set.

    The first line is the header (time, then one name per vector) and every
    later line holds one time point.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = handle.read().splitlines()

    header_number = None
    for number, line in enumerate(lines, start=1):
        if line.strip():
            header_number = number
            break
    if header_number is None:
        raise ValueError(f"{path}: empty file")

    names = lines[header_number - 1].split()
    if names[0].lower() != "time":
        raise ValueError(f"{path}, line {header_number}: header starts with {names[0]!r}, not time "
                         "(set wr_vecnames and wr_singlescale)")
    seen = set()
    for name in names:
        if name.lower() in seen:
            # Without wr_singlescale ngspice repeats the time column before every vector.
            raise ValueError(f"{path}, line {header_number}: column {name!r} appears twice "
                             "(was the deck run without set wr_singlescale?)")
        seen.add(name.lower())

    rows = []
    row_numbers = []
    for number in range(header_number + 1, len(lines) + 1):
        fields = lines[number - 1].split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise ValueError(f"{path}, line {number}: {len(fields)} fields, the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a number in {lines[number - 1].strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}, line {number}: NaN or infinite value in {lines[number - 1].strip()!r}")
        rows.append(row)
        row_numbers.append(number)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    data = np.array(rows)
    time = data[:, 0]
    backwards = np.flatnonzero(np.diff(time) <= 0)
    if backwards.size:
        number = row_numbers[backwards[0] + 1]
        raise ValueError(f"{path}, line {number}: time {time[backwards[0] + 1]:g} does not increase")

    return Waves(names, [data[:, index].copy() for index in range(len(names))], path)

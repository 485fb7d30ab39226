"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, required=()):
    # A complex vector is written as two columns under the same name (real, then imaginary).
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    header = lines[0]
    columns = []
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns.append((name, True))
            index += 2
        else:
            columns.append((name, False))
            index += 1
    names = [name for name, _ in columns]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a column name appears twice apart: {' '.join(header)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    data = np.array(rows)

    table = {}
    index = 0
    for name, is_complex in columns:
        if is_complex:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1

    missing = [name for name in required if name not in table]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")
    return table


def frequency_axis(table, path, name="frequency"):
    frequency = np.real(table[name])
    if len(frequency) > 1 and not np.all(np.diff(frequency) > 0):
        raise MeasureError(f"{path}: {name} is repeated or not increasing")
    return frequency


def read_transient(path, columns):
    """A transient table: its time axis and each of the other COLUMNS, all real."""
    table = read_table(path, columns)
    for name in columns:
        if np.iscomplexobj(table[name]):
            raise MeasureError(f"{path}: {name} is written as two columns, a transient signal must be real")
    time = frequency_axis(table, path, name="time")
    if len(time) < 2:
        raise MeasureError(f"{path}: a single time point")
    return time, {name: table[name] for name in columns if name != "time"}

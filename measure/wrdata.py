"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np

from . import MeasureError


def read_table(path):
    """Return {name: array}, the scale first; a name that heads two columns is complex."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such result file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: a row has other than {len(header)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    # Merge the real and imaginary columns of complex vectors
    table, column = {}, 0
    while column < len(header):
        name = header[column]
        if name in table:
            raise MeasureError(f"{path}: {name} stands twice")
        if column + 1 < len(header) and header[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name, path="table"):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}; it has {', '.join(table)}")
    return table[name]

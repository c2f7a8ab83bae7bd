# ngspice wrdata reader

import os

import numpy as np

from .errors import MeasureError


def read_wrdata(path, names=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns (time, columns), where columns maps each requested name to its
    array. Names match exactly, or else ignoring case, since ngspice lowers
    vector names. With names=None every column is returned.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # Check the header
    header = lines[0].split()
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column names {header} "
                           "(was the file written with set wr_singlescale?)")
    if _is_number(header[0]):
        raise MeasureError(f"{path}: first line holds no names "
                           "(was the file written with set wr_vecnames?)")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    # Split rows and check their width
    rows = [line.split() for line in lines[1:]]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, "
                               f"header has {len(header)}")

    # Convert, then find the offending line on failure
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, row in enumerate(rows, start=2):
            if not all(_is_number(field) for field in row):
                raise MeasureError(f"{path}:{number}: not a number in "
                                   f"{' '.join(row)!r}") from None
        raise
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        number = int(np.argmax(bad)) + 2
        raise MeasureError(f"{path}:{number}: value is not finite")

    # Require a time column that never runs backwards
    time = data[:, 0]
    steps = np.diff(time)
    if (steps < 0).any():
        number = int(np.argmax(steps < 0)) + 3
        raise MeasureError(f"{path}:{number}: time does not increase "
                           f"({time[number - 3]:.6g} then {time[number - 2]:.6g})")

    # Keep the last row of a repeated time point
    # ngspice writes a breakpoint twice where a digital event lands on it.
    keep = np.append(steps > 0, True)
    data = data[keep]
    time = data[:, 0]

    # Pick the requested columns
    if names is None:
        names = header[1:]
    columns = {}
    for name in names:
        columns[name] = data[:, _column_index(path, header, name)]
    return time, columns


def _column_index(path, header, name):
    if name in header[1:]:
        return header.index(name)
    matches = [i for i, column in enumerate(header) if i > 0 and column.lower() == name.lower()]
    if len(matches) == 1:
        return matches[0]
    raise MeasureError(f"{path}: no signal {name!r} (columns: {' '.join(header)})")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True

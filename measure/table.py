# Per-reference phase error tables

import csv
import os

import numpy as np

from .errors import MeasureError

COLUMNS = ("index", "time_s", "err_lsb", "err_unwrapped_lsb")


def write_errors(path, index, time, wrapped, unwrapped):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in zip(index, time, wrapped, unwrapped):
            writer.writerow([int(row[0])] + [f"{value:.9g}" for value in row[1:]])


def read_errors(path):
    """Read a phase error table into a dict of arrays, one per column."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if row]
    if not rows:
        raise MeasureError(f"{path}: file is empty")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in ("index", "err_unwrapped_lsb") if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (columns: {', '.join(header)})")
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data rows")
    table = {}
    for position, name in enumerate(header):
        try:
            table[name] = np.array([float(row[position]) for row in rows[1:]])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: unreadable value in column {name}") from None
        if not np.isfinite(table[name]).all():
            raise MeasureError(f"{path}: value in column {name} is not finite")
    table["index"] = table["index"].astype(int)
    if (np.diff(table["index"]) <= 0).any():
        raise MeasureError(f"{path}: index does not increase")
    return table

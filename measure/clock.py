# Clock frequency and period

import numpy as np

from .errors import MeasureError


def periods(edges):
    """Return the period of every cycle between consecutive edges."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} edges, a period needs two")
    return np.diff(edges)


def mean_frequency(edges, start=None, stop=None):
    """Return the mean frequency of the edges that fall in [start, stop].

    The result is whole cycles between the first and last edge in the
    window divided by the time between them, so it carries no error from
    where the window begins or ends.
    """
    edges = np.asarray(edges, dtype=float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} edges in the window, a frequency needs two")
    return (len(edges) - 1) / (edges[-1] - edges[0])

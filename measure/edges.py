# Threshold crossings

import numpy as np

from .errors import MeasureError


def edge_times(time, values, rising=True, vdd=None, hysteresis=0.1):
    """Return the times at which a logic signal crosses vdd/2.

    Without vdd, the threshold is the midpoint of the signal's own minimum
    and maximum. An edge is counted only once the signal has gone from below
    threshold - hysteresis * swing to above threshold + hysteresis * swing
    (or the reverse for falling edges), so ringing or a glitch near the
    threshold is counted once. The time returned is the last crossing of the
    threshold itself before that, linearly interpolated between samples.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and values must be equal 1-D arrays of two or more points")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError("waveform holds a value that is not finite")

    # Set threshold and hysteresis band
    if vdd is None:
        low, high = values.min(), values.max()
        threshold, swing = (low + high) / 2, high - low
    else:
        threshold, swing = vdd / 2, vdd
    if swing <= 0:
        raise MeasureError("signal has no swing")
    band = hysteresis * swing

    # Mirror falling edges onto rising ones
    if not rising:
        values, threshold = -values, -threshold

    # Track the Schmitt state between the outer levels
    zone = np.zeros(len(values), dtype=int)
    zone[values <= threshold - band] = -1
    zone[values >= threshold + band] = 1
    known = np.flatnonzero(zone)
    if len(known) == 0:
        return np.empty(0)
    state = zone[known]
    arrivals = known[1:][(state[:-1] == -1) & (state[1:] == 1)]

    # Interpolate the last threshold crossing before each arrival
    below = np.flatnonzero(values < threshold)
    before = below[np.searchsorted(below, arrivals) - 1]
    t0, t1 = time[before], time[before + 1]
    v0, v1 = values[before], values[before + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)

# Phase error against the reference

from dataclasses import dataclass

import numpy as np

from .errors import MeasureError

PHASES = 16
RATIO = 16
CYCLE_LSB = PHASES * RATIO


def _bracket(ref_edges, dco_edges):
    ref_edges = np.asarray(ref_edges, dtype=float)
    dco_edges = np.asarray(dco_edges, dtype=float)
    if len(ref_edges) == 0:
        raise MeasureError("no reference edges")
    if len(dco_edges) < 2:
        raise MeasureError(f"{len(dco_edges)} DCO edges, a phase needs two")
    after = np.searchsorted(dco_edges, ref_edges, side="right")
    outside = (after == 0) | (after == len(dco_edges))
    if outside.any():
        time = ref_edges[np.argmax(outside)]
        raise MeasureError(f"reference edge at {time:.6g} s has no DCO edge on one side")
    last = after - 1
    fraction = (ref_edges - dco_edges[last]) / (dco_edges[last + 1] - dco_edges[last])
    return last, fraction


def wrap(error_lsb):
    """Wrap a phase error in LSB into [-8, 8)."""
    return np.mod(np.asarray(error_lsb, dtype=float) + PHASES / 2, PHASES) - PHASES / 2


def phase_errors(ref_edges, dco_edges):
    """Return the DCO phase error at each reference edge, in LSB, wrapped.

    One LSB is 1/16 of the DCO period around that reference edge. For a
    reference edge at t_r, with t_a the last DCO edge at or before it and
    t_b the next, the error is 16 * (t_r - t_a) / (t_b - t_a), wrapped into
    [-8, 8). Positive means the reference comes late against the DCO edge,
    that is, the DCO is ahead.
    """
    _, fraction = _bracket(ref_edges, dco_edges)
    return wrap(PHASES * fraction)


def unwrapped_phase_errors(ref_edges, dco_edges, anchor="last"):
    """Return the DCO phase error at each reference edge, in LSB, unwrapped.

    The total DCO phase at reference edge k (DCO edges counted plus the
    fraction, times 16) less 256 * k. A frequency offset therefore shows as
    a ramp, and a step of 24 LSB as 24. The sign is as in phase_errors.
    Reference edges must be consecutive. The whole sequence is shifted by a
    multiple of 16 so that it equals the wrapped error at the anchor edge
    ("last" or "first"), which makes a run that ends in lock end near zero.
    """
    last, fraction = _bracket(ref_edges, dco_edges)
    total = PHASES * (last + fraction) - CYCLE_LSB * np.arange(len(last))
    if anchor == "last":
        index = -1
    elif anchor == "first":
        index = 0
    else:
        raise MeasureError(f"unknown anchor {anchor!r}")
    return total - (total[index] - wrap(total[index]))


@dataclass
class LockResult:
    locked: int
    phase_err_max_lsb: float
    freq_err_ppm: float
    f_dco_hz: float
    f_ref_hz: float
    window_start_s: float
    window_stop_s: float


def lock_status(ref_edges, dco_edges, window=40, phase_limit_lsb=2.0, freq_limit_ppm=100.0):
    """Judge lock over the last `window` reference periods.

    The window spans the last window + 1 reference edges. Locked is 1 only
    if the phase error at every one of those edges is within the phase limit
    and the DCO mean frequency is within the frequency limit of 16 times the
    reference mean frequency. Both frequencies are taken over the window
    from edge times, the DCO one from its phase interpolated at the two
    reference edges that bound the window.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if window < 1:
        raise MeasureError("window must be at least one reference period")
    if len(ref_edges) < window + 1:
        raise MeasureError(f"{len(ref_edges)} reference edges, a window of "
                           f"{window} periods needs {window + 1}")
    edges = ref_edges[-(window + 1):]

    # Measure phase over the window
    errors = phase_errors(edges, dco_edges)
    worst = float(np.max(np.abs(errors)))

    # Measure frequencies over the same window
    unwrapped = unwrapped_phase_errors(edges, dco_edges)
    span = edges[-1] - edges[0]
    f_ref = window / span
    dco_cycles = (unwrapped[-1] - unwrapped[0] + CYCLE_LSB * window) / PHASES
    f_dco = dco_cycles / span
    freq_err_ppm = 1e6 * (f_dco / (RATIO * f_ref) - 1)

    locked = int(worst <= phase_limit_lsb and abs(freq_err_ppm) <= freq_limit_ppm)
    return LockResult(locked, worst, float(freq_err_ppm), float(f_dco), float(f_ref),
                      float(edges[0]), float(edges[-1]))


def model_error_pct(model_errors, run_errors, step_lsb=24.0):
    """Return the largest difference between two phase-error sequences.

    Both are sampled at the same reference edges and aligned by index. The
    result is a percentage of the phase step.
    """
    model_errors = np.asarray(model_errors, dtype=float)
    run_errors = np.asarray(run_errors, dtype=float)
    if model_errors.ndim != 1 or run_errors.ndim != 1:
        raise MeasureError("phase errors must be 1-D sequences")
    if len(model_errors) != len(run_errors):
        raise MeasureError(f"sequences differ in length ({len(model_errors)} and "
                           f"{len(run_errors)} reference edges)")
    if len(model_errors) == 0:
        raise MeasureError("no phase errors to compare")
    if not (np.isfinite(model_errors).all() and np.isfinite(run_errors).all()):
        raise MeasureError("phase errors hold a value that is not finite")
    if step_lsb <= 0:
        raise MeasureError("step must be positive")
    return float(100 * np.max(np.abs(model_errors - run_errors)) / step_lsb)

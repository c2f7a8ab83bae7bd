# Linearised loop in z

import math
from dataclasses import dataclass

import control
import numpy as np

from .errors import ModelError
from .registers import TDC_INTEGRAL, TDC_PROPORTIONAL

REF_HZ = 40e6
RATIO = 16
CYCLE_LSB = 256
SCALE_ONE = 64

# e = 2(p - target) + 1 counts two steps of e per LSB of phase
DETECTOR_GAIN = 2.0

KP_REGISTER = TDC_PROPORTIONAL
KI_REGISTER = TDC_INTEGRAL

IDEAL_TAPS = (1.0,)
TAP_SUM_TOLERANCE = 1e-6
SETTLED_TOLERANCE = 0.05
TAIL_TOLERANCE = 0.2
TAIL_FADED = 1e-4
TAP_GRID_S = 1e-12

GRID_POINTS = 20001
HALF_POWER = 1 / math.sqrt(2)


@dataclass
class Figures:
    bw_hz: float
    peaking_db: float
    peak_hz: float
    kp: float
    ki: float
    loop_gain: float


def tdc_gain(gain_hz, ref_hz=REF_HZ):
    """Return K, the phase moved per reference per fine code, in LSB."""
    if not (math.isfinite(gain_hz) and gain_hz > 0):
        raise ModelError(f"DCO gain must be positive, got {gain_hz} Hz per code")
    if not (math.isfinite(ref_hz) and ref_hz > 0):
        raise ModelError(f"reference must be positive, got {ref_hz} Hz")
    return CYCLE_LSB * gain_hz / (RATIO * ref_hz)


def register_gains(scale=1.0, kp_register=KP_REGISTER, ki_register=KI_REGISTER):
    """Return Kp and Ki in fine codes per unit of e, as the filter applies them."""
    if not (math.isfinite(scale) and scale > 0):
        raise ModelError(f"gain scale must be positive, got {scale}")
    return kp_register / 16 * scale, ki_register / 1024 * scale


def checked_taps(taps):
    """Return DAC taps as an array, refusing any that do not add up to one step."""
    try:
        values = np.atleast_1d(np.asarray(taps, dtype=float))
    except (TypeError, ValueError):
        raise ModelError(f"DAC taps must be numbers, got {taps!r}")
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"DAC taps must be a list of finite numbers, got {taps!r}")
    if abs(values.sum() - 1) > TAP_SUM_TOLERANCE:
        raise ModelError(f"DAC taps must add up to 1, got {values.sum():.6f}")
    return values


def dac_taps(step, ref_hz=REF_HZ):
    """Return h_k, the share of a code step's phase gained in reference period k after its edge.

    The phase gained in a period is K times the sum of h_j over the codes
    registered j periods earlier, so an instant DAC gives [1] and a slow one
    spreads the step over later periods. step.times_s are the mid-period
    times of the ring after the code step and step.response the normalized
    frequency (0 before, 1 settled). The response is taken as linear between
    periods, rising from 0 at the step to the first period. After the last
    period it follows the step's exponential tail (step.tail_s) where the
    step has one, and is taken as settled where it has not.
    """
    try:
        times = np.asarray(step.times_s, dtype=float)
        response = np.asarray(step.response, dtype=float)
        tail = getattr(step, "tail_s", None)
    except (AttributeError, TypeError, ValueError) as error:
        raise ModelError(f"a DAC step needs times_s and response arrays: {error}")
    if not (math.isfinite(ref_hz) and ref_hz > 0):
        raise ModelError(f"reference must be positive, got {ref_hz} Hz")

    # Check the response
    if times.ndim != 1 or times.shape != response.shape or len(times) < 2:
        raise ModelError("times and response must be matching lists of two or more points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(response))):
        raise ModelError("the DAC step holds a value that is not a finite number")
    if np.any(np.diff(times) <= 0) or times[-1] <= 0:
        raise ModelError("the DAC step's times must rise and end after the step")
    if tail is not None and not (isinstance(tail, (int, float, np.floating)) and math.isfinite(tail) and tail > 0):
        raise ModelError(f"the DAC step's tail time constant must be positive, got {tail!r}")
    ending = response[-min(4, len(response)):].mean()
    allowed = TAIL_TOLERANCE if tail is not None else SETTLED_TOLERANCE
    if abs(ending - 1) > allowed:
        raise ModelError(f"the DAC step ends at {ending:.3f} of its step, too far from settled")

    # Start the response from zero at the step
    if times[0] > 0:
        times = np.concatenate([[0.0], times])
        response = np.concatenate([[0.0], response])

    # Run the tail on until it has faded
    end = times[-1]
    if tail is not None and abs(1 - response[-1]) > TAIL_FADED:
        end += tail * math.log(abs(1 - response[-1]) / TAIL_FADED)

    # Average the response over each reference period
    period = 1 / ref_hz
    measured = math.ceil(end / period)
    grid = np.arange(0.0, measured * period, TAP_GRID_S)
    level = np.interp(grid, times, response, left=0.0, right=1.0)
    if tail is not None:
        later = grid > times[-1]
        level[later] = 1 - (1 - response[-1]) * np.exp(-(grid[later] - times[-1]) / tail)
    index = np.minimum((grid / period).astype(int), measured - 1)
    shares = np.bincount(index, weights=level, minlength=measured) / np.bincount(index, minlength=measured)
    return np.diff(np.concatenate([[0.0], shares, [1.0]]))


def open_loop(k_lsb, kp, ki, taps=IDEAL_TAPS, ref_hz=REF_HZ, detector_gain=DETECTOR_GAIN):
    """Return L(z) = g K (Kp + Ki / (1 - 1/z)) z^-2 H(z) z^-1 / (1 - 1/z) as a python-control system."""
    taps = checked_taps(taps)
    dt = 1 / ref_hz
    loop_filter = control.tf([kp + ki, -kp], [1, -1], dt)
    latency = control.tf([1], [1, 0, 0], dt)
    dac = control.tf(list(taps), [1] + [0] * (len(taps) - 1), dt)
    dco = control.tf([1], [1, -1], dt)
    return detector_gain * k_lsb * loop_filter * latency * dac * dco


def closed_loop(k_lsb, kp, ki, taps=IDEAL_TAPS, ref_hz=REF_HZ, detector_gain=DETECTOR_GAIN):
    """Return T(z) = L / (1 + L), the reference's phase to the DCO's."""
    return control.feedback(open_loop(k_lsb, kp, ki, taps, ref_hz, detector_gain), 1)


def frequency_response(system, f_hz, ref_hz=REF_HZ):
    """Return a discrete system's complex response at frequencies in Hz."""
    z = np.exp(2j * np.pi * np.asarray(f_hz, dtype=float) / ref_hz)
    return np.asarray(system(z), dtype=complex)


def figures_at(k_lsb, kp, ki, detector_gain=DETECTOR_GAIN, ref_hz=REF_HZ, taps=IDEAL_TAPS):
    """Return the -3 dB bandwidth and peaking of the closed loop.

    k_lsb is the DCO gain in LSB per code per reference, kp and ki are in
    fine codes per unit of the detector output, and detector_gain is that
    output per LSB of phase.
    """
    values = {"K": k_lsb, "Kp": kp, "Ki": ki, "detector gain": detector_gain, "reference": ref_hz}
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} must be positive, got {value}")

    # Refuse an unstable loop
    system = closed_loop(k_lsb, kp, ki, taps, ref_hz, detector_gain)
    radius = float(np.max(np.abs(system.poles())))
    if radius >= 1:
        raise ModelError(f"closed loop is unstable (pole radius {radius:.4f})")

    def magnitude(frequency):
        return np.abs(frequency_response(system, frequency, ref_hz))

    # Scan up to Nyquist
    # The first point sits just above DC because L has a double pole at z = 1.
    grid = np.linspace(0.0, ref_hz / 2, GRID_POINTS)
    grid[0] = grid[1] * 1e-3
    response = magnitude(grid)
    below = np.nonzero(response < HALF_POWER)[0]
    if len(below) == 0:
        raise ModelError("closed loop stays above -3 dB up to Nyquist")

    # Bisect the first -3 dB crossing
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if magnitude(middle) < HALF_POWER:
            high = middle
        else:
            low = middle
    bandwidth = 0.5 * (low + high)

    # Refine the peak on a fine grid around the coarse one
    top = int(np.argmax(response))
    step = grid[1] - grid[0]
    local = np.linspace(max(grid[top] - step, grid[0]), grid[top] + step, 2001)
    local_response = magnitude(local)
    best = int(np.argmax(local_response))
    peaking = 20 * math.log10(max(float(local_response[best]), 1.0))

    return Figures(bw_hz=float(bandwidth), peaking_db=float(peaking), peak_hz=float(local[best]),
                   kp=float(kp), ki=float(ki), loop_gain=float(detector_gain * k_lsb * kp))


def register_figures(k_lsb, scale=1.0, kp_register=KP_REGISTER, ki_register=KI_REGISTER,
                     ref_hz=REF_HZ, taps=IDEAL_TAPS):
    """Return the figures of the loop as the filter's registers set it."""
    kp, ki = register_gains(scale, kp_register, ki_register)
    return figures_at(k_lsb, kp, ki, DETECTOR_GAIN, ref_hz, taps)


def register_value(name, value, low=0, high=255):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ModelError(f"{name} must be an integer register value, got {value!r}")
    if not low <= value <= high:
        raise ModelError(f"{name} must lie in {low}..{high}, got {value}")
    return int(value)


def loop_figures(gain_hz, scale, kp, ki, ref_hz=REF_HZ, taps=IDEAL_TAPS):
    """Return the bandwidth and peaking in dB of the built loop.

    scale, kp and ki are the register values the logic runs with, the gain
    scale as gain_cal left it, so the loop carries the logic's quantization.
    """
    scale = register_value("gain scale", scale, low=1)
    kp = register_value("kp", kp, low=1)
    ki = register_value("ki", ki, low=1)
    figures = register_figures(tdc_gain(gain_hz, ref_hz), scale / SCALE_ONE, kp, ki, ref_hz, taps)
    return figures.bw_hz, figures.peaking_db

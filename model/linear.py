# Linearised loop in z

import math
from dataclasses import dataclass

import numpy as np

from .errors import ModelError

REF_HZ = 40e6
RATIO = 16
CYCLE_LSB = 256
SCALE_ONE = 64

# e = 2(p - target) + 1 counts two steps of e per LSB of phase
DETECTOR_GAIN = 2.0

KP_REGISTER = 6
KI_REGISTER = 6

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


def open_loop(z, k_lsb, kp, ki, detector_gain=DETECTOR_GAIN):
    """Return L(z) = g K (Kp + Ki / (1 - 1/z)) z^-2 z^-1 / (1 - 1/z)."""
    z = np.asarray(z, dtype=complex)
    inverse = 1 / z
    filter_response = kp + ki / (1 - inverse)
    dco = inverse / (1 - inverse)
    return detector_gain * k_lsb * filter_response * inverse**2 * dco


def closed_loop(z, k_lsb, kp, ki, detector_gain=DETECTOR_GAIN):
    """Return the phase-to-phase response L / (1 + L)."""
    loop = open_loop(z, k_lsb, kp, ki, detector_gain)
    return loop / (1 + loop)


def poles(k_lsb, kp, ki, detector_gain=DETECTOR_GAIN):
    """Return the closed-loop poles, roots of z^2 (z - 1)^2 + gK((Kp + Ki) z - Kp)."""
    gain = detector_gain * k_lsb
    return np.roots([1.0, -2.0, 1.0, gain * (kp + ki), -gain * kp])


def loop_figures(k_lsb, kp, ki, detector_gain=DETECTOR_GAIN, ref_hz=REF_HZ):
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
    radius = float(np.max(np.abs(poles(k_lsb, kp, ki, detector_gain))))
    if radius >= 1:
        raise ModelError(f"closed loop is unstable (pole radius {radius:.4f})")

    def magnitude(frequency):
        z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / ref_hz)
        return np.abs(closed_loop(z, k_lsb, kp, ki, detector_gain))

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
                     ref_hz=REF_HZ):
    """Return the figures of the loop as the filter's registers set it."""
    kp, ki = register_gains(scale, kp_register, ki_register)
    return loop_figures(k_lsb, kp, ki, DETECTOR_GAIN, ref_hz)

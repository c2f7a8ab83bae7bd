# Sampled loop with noise

import math
import sys
import time
from dataclasses import dataclass, replace
from types import SimpleNamespace

import numpy as np
from scipy import signal, stats

from .errors import ModelError
from .linear import (CYCLE_LSB, IDEAL_TAPS, RATIO, REF_HZ, checked_taps, closed_loop, figures_at,
                     frequency_response, register_value, tdc_gain)
from .loop import CODE_MAX, FRACTION_BITS, LockDetect, LoopFilter, count_word, detector, phase2, signed_word
from .registers import mode_gains

MODES = ("tdc", "bang_bang")
TARGET_RESET = 2

BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 20e6
SEGMENT = 2**15
SETTLE_REFS = 4096
REFS = 2**20
LINEAR_POINTS = 4000
BUDGET_DETECTOR = (2.0, 1 / 12)

# The DCO's phase may be synthesised only near the frequency it was simulated at
NOISE_F0_TOLERANCE = 0.1


class RippleRangeError(ModelError):
    """A supply ripple that the loop cannot follow within the detector's range"""


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


@dataclass
class LockPoint:
    f_code0_hz: float
    gain_hz: float
    scale: int
    kp: int
    ki: int
    kp_lock: int
    ki_lock: int
    target: int = TARGET_RESET
    taps: tuple = IDEAL_TAPS
    ref_hz: float = REF_HZ

    @property
    def code(self):
        """Fine code, with its fraction, at which the DCO runs at exactly 16 times the reference."""
        return (RATIO * self.ref_hz - self.f_code0_hz) / self.gain_hz

    @property
    def lsb_s(self):
        return 1 / (CYCLE_LSB * self.ref_hz)


@dataclass
class Run:
    phase_lsb: np.ndarray
    e: np.ndarray
    fine: np.ndarray
    word: np.ndarray
    clamped: np.ndarray
    lock: np.ndarray
    lock_gains: np.ndarray
    losses: np.ndarray

    def gains_from(self):
        """Return the first reference filtered with the in-lock gains, or None."""
        used = np.flatnonzero(self.lock_gains)
        return int(used[0]) if len(used) else None

    def lost_after(self, start):
        """Return the first reference from start on at which lock_detect drops lock, or None."""
        lost = np.flatnonzero(self.losses[start:])
        return start + int(lost[0]) if len(lost) else None


@dataclass
class Jitter:
    mode: str
    rms_s: float
    phase_s: np.ndarray
    linear_s: dict
    budget_s: dict
    components_s: dict
    f_hz: np.ndarray
    psd: np.ndarray
    linear_f_hz: np.ndarray
    linear_psd: dict
    detector_gain: float
    refs: int
    seed: int
    cpu_s: float


@dataclass
class DriftResult:
    locked: bool
    clamped: bool
    lost_at: object
    shift_ppm: float
    code_start: int
    code_min: int
    code_max: int
    excursion_codes: float
    max_error_lsb: float
    refs: int


def checked_mode(mode):
    if mode not in MODES:
        raise ModelError(f"mode must be one of {', '.join(MODES)}, got {mode!r}")
    return mode


def finite(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value) or (positive and value <= 0):
        raise ModelError(f"{name} must be a {'positive' if positive else 'finite'} number, got {value!r}")
    return float(value)


def checked_lock(lock):
    for name in ("f_code0_hz", "gain_hz", "scale", "kp", "ki", "kp_lock", "ki_lock", "target", "taps", "ref_hz"):
        if not hasattr(lock, name):
            raise ModelError(f"the lock point has no {name}")
    finite("f_code0_hz", lock.f_code0_hz, positive=True)
    finite("gain_hz", lock.gain_hz, positive=True)
    finite("ref_hz", lock.ref_hz, positive=True)
    register_value("gain scale", lock.scale, low=1)
    register_value("kp", lock.kp, low=1)
    register_value("ki", lock.ki, low=1)
    register_value("kp_lock", lock.kp_lock, low=1)
    register_value("ki_lock", lock.ki_lock, low=1)
    register_value("target", lock.target)
    checked_taps(lock.taps)
    code = (RATIO * lock.ref_hz - lock.f_code0_hz) / lock.gain_hz
    if not 1 <= code <= 254:
        raise ModelError(f"the lock code {code:.2f} lies outside the fine range")
    return lock


def register_gains(lock):
    """Return the acquisition Kp and Ki in codes per unit of e, as loop_filter applies the registers."""
    return lock.kp * lock.scale / 1024, lock.ki * lock.scale / 65536


def lock_gains(lock):
    """Return the in-lock Kp and Ki in codes per unit of e, the registers being in eighths."""
    return lock.kp_lock * lock.scale / 8192, lock.ki_lock * lock.scale / 524288


def mode_lock_point(mode, f_code0_hz, gain_hz, scale, **options):
    """Return a LockPoint with the reset gain registers of a mode."""
    kp, ki, kp_lock, ki_lock = mode_gains(checked_mode(mode))
    return LockPoint(f_code0_hz=f_code0_hz, gain_hz=gain_hz, scale=scale, kp=kp, ki=ki, kp_lock=kp_lock,
                     ki_lock=ki_lock, **options)


def run(mode, lock, refs, noise_lsb=None, offset_lsb=None, count_only=False):
    """Run the loop closed at the lock point, one step a reference, bit for bit with the logic.

    noise_lsb is the free-running DCO's phase at each reference edge and
    offset_lsb the phase that a supply or drift adds in each reference
    period, both in LSB. phase_lsb is the DCO's phase less the lock point at
    each edge, noise included, and fine[n] the code registered at edge n.
    The filter starts at the lock code with its fraction, and fine[0] and
    fine[1] hold that code rounded. lock_detect starts as the loop closes, so
    the acquisition gains are in use until its lock window completes.
    count_only gives lock_detect the count-only word of an invalid code at
    every reference, as in bang-bang mode with every code invalid, while the
    filter still reads the phase 2 flop.
    """
    checked_mode(mode)
    checked_lock(lock)
    refs = register_value("number of references", refs, low=1, high=10**8)
    noise = np.zeros(refs) if noise_lsb is None else np.asarray(noise_lsb, dtype=float)
    offset = np.zeros(refs) if offset_lsb is None else np.asarray(offset_lsb, dtype=float)
    if noise.shape != (refs,) or offset.shape != (refs,):
        raise ModelError(f"noise and offset must hold one value for each of the {refs} references")
    if not (np.all(np.isfinite(noise)) and np.all(np.isfinite(offset))):
        raise ModelError("noise or offset holds a value that is not a finite number")

    # Start the filter at the lock code
    start = min(max(round(lock.code), 0), 255)
    loop_filter = LoopFilter(start, lock.scale, lock.kp, lock.ki, lock.kp_lock, lock.ki_lock)
    exact = round(lock.code * (1 << FRACTION_BITS))
    loop_filter.integrator = loop_filter.level = exact
    bang_bang = mode == "bang_bang"
    first_word = detector(noise[0], lock.target)[0]
    detect = LockDetect(lock.target, bang_bang, count_word(first_word) if count_only else first_word,
                        phase2(first_word))

    # Phase gained a reference: DCO at code 0, and K for each code through the DAC taps
    base = CYCLE_LSB * (lock.f_code0_hz - RATIO * lock.ref_hz) / (RATIO * lock.ref_hz)
    per_code = tdc_gain(lock.gain_hz, lock.ref_hz)
    taps = [float(tap) * per_code for tap in checked_taps(lock.taps)]
    history = [start] * len(taps)

    phase = np.empty(refs)
    e_out = np.empty(refs, dtype=int)
    word_out = np.empty(refs, dtype=int)
    fine = np.empty(refs + 2, dtype=int)
    fine[0] = fine[1] = start
    clamped = np.zeros(refs, dtype=bool)
    locked = np.zeros(refs, dtype=bool)
    gains = np.zeros(refs, dtype=bool)
    losses = np.zeros(refs, dtype=bool)
    noise, offset = noise.tolist(), offset.tolist()

    loop_phase = 0.0
    for n in range(refs):
        # Sample the DCO's phase and form the detector output
        total = loop_phase + noise[n]
        phase[n] = total
        word, phase_error = detector(total, lock.target)
        flop = phase2(word)
        e = (1 if flop else -1) if bang_bang else phase_error
        word_out[n], e_out[n] = word, e

        # Filter with the gain set lock_detect registered at the edge before, and register the code two edges on
        gains[n] = detect.lock_gains
        fine[n + 2] = loop_filter.step(e, lock_gains=gains[n])
        clamped[n] = loop_filter.level in (0, CODE_MAX)
        if count_only:
            counted = count_word(word)
            losses[n] = detect.step(2 * signed_word(counted - lock.target) + 1, False, counted, flop)
        else:
            losses[n] = detect.step(phase_error, True, word, flop)
        locked[n] = detect.lock

        # Advance the DCO on the codes the DAC has passed so far
        history.insert(0, int(fine[n]))
        history.pop()
        loop_phase += base + sum(tap * code for tap, code in zip(taps, history)) + offset[n]

    return Run(phase_lsb=phase, e=e_out, fine=fine[:refs], word=word_out, clamped=clamped, lock=locked,
               lock_gains=gains, losses=losses)


def settled_in_lock(mode, result, start=SETTLE_REFS):
    """Refuse a run whose in-lock gains are not in use before start, or that later loses lock or clamps."""
    first = result.gains_from()
    if first is None or first >= start:
        raise ModelError(f"{mode}: the in-lock gains are not in use within the {start} settling references")
    lost = result.lost_after(first)
    if lost is not None:
        raise ModelError(f"{mode}: the loop lost lock at reference {lost} by the RTL's rule")
    if result.clamped[start:].any():
        raise ModelError(f"{mode}: the fine code clamped")
    return first


def noise_psd(noise, f_hz):
    """Return the free-running DCO's S_phi at f_hz, log-log between grid points and zero outside."""
    grid = np.asarray(noise.f_hz, dtype=float)
    level = np.asarray(noise.total(), dtype=float)
    f_hz = np.asarray(f_hz, dtype=float)
    inside = (f_hz >= grid[0]) & (f_hz <= grid[-1])
    values = np.zeros_like(f_hz)
    positive = np.maximum(level, 1e-300)
    values[inside] = np.exp(np.interp(np.log(f_hz[inside]), np.log(grid), np.log(positive)))
    return values


def checked_noise(noise, ref_hz):
    try:
        grid = np.asarray(noise.f_hz, dtype=float)
        level = np.asarray(noise.total(), dtype=float)
        f0_hz = finite("noise f0_hz", noise.f0_hz, positive=True)
    except (AttributeError, TypeError, ValueError) as error:
        raise ModelError(f"the phase noise needs f0_hz, f_hz and total(): {error}")
    if grid.ndim != 1 or grid.shape != level.shape or len(grid) < 2:
        raise ModelError("the phase noise's frequency grid and total do not match")
    if not (np.all(np.isfinite(grid)) and np.all(np.isfinite(level))) or np.any(level < 0):
        raise ModelError("the phase noise holds a value that is not a finite, non-negative number")
    if grid[0] <= 0 or np.any(np.diff(grid) <= 0):
        raise ModelError("the phase noise's frequencies must be positive and rise")
    if grid[0] > BAND_LOW_HZ or grid[-1] < ref_hz / 2:
        raise ModelError(f"the phase noise covers {grid[0]:g} to {grid[-1]:g} Hz, "
                         f"not {BAND_LOW_HZ:g} Hz to the reference's Nyquist frequency")
    if not np.any(level > 0):
        raise ModelError("the phase noise is zero, and a noiseless run gives no random jitter")
    if abs(f0_hz / (RATIO * ref_hz) - 1) > NOISE_F0_TOLERANCE:
        raise ModelError(f"the phase noise was taken at {f0_hz / 1e6:.1f} MHz, "
                         f"not near {RATIO * ref_hz / 1e6:.1f} MHz")
    return noise


def synthesize(noise, refs, ref_hz, generator):
    """Return the free-running DCO's phase in rad at refs reference edges.

    Each DFT bin gets a complex Gaussian amplitude whose mean power matches
    S_phi there, so the sequence holds the DCO's noise up to the reference's
    Nyquist frequency. Bins below the noise's grid get none.
    """
    count = refs + refs % 2
    f_hz = np.fft.rfftfreq(count, 1 / ref_hz)
    two_sided = noise_psd(noise, f_hz) / 2

    # E|X_m|^2 = N fs S(f_m) for a two-sided S
    amplitude = np.sqrt(count * ref_hz * two_sided)
    spectrum = amplitude * (generator.standard_normal(len(f_hz)) +
                            1j * generator.standard_normal(len(f_hz))) / np.sqrt(2)
    spectrum[0] = 0
    spectrum[-1] = amplitude[-1] * generator.standard_normal()
    return np.fft.irfft(spectrum, count)[:refs]


def band_rms(f_hz, psd, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Return the square root of a single-sided PSD's integral from low to high."""
    inside = (f_hz >= low) & (f_hz <= high)
    if np.count_nonzero(inside) < 2:
        raise ModelError(f"fewer than two PSD points between {low:g} and {high:g} Hz")
    return math.sqrt(float(np.trapezoid(psd[inside], f_hz[inside])))


class LinearLoop:
    """The lock point's loop on a frequency grid, less the detector's gain, for many detector gains.

    L(z) = g L1(z), with L1 = K (Kp + Ki / (1 - 1/z)) z^-3 H(z) / (1 - 1/z)
    as model/linear.py forms it, so T = g L1 / (1 + g L1) and the closed
    loop's poles are the roots of its denominator plus g times its numerator.
    gains gives Kp and Ki of the lock point, in lock unless told.
    """

    def __init__(self, lock, f_hz, gains=None):
        kp, ki = (gains or lock_gains)(lock)
        taps = checked_taps(lock.taps)
        per_code = tdc_gain(lock.gain_hz, lock.ref_hz)
        self.per_code = per_code
        self.numerator = per_code * np.convolve([kp + ki, -kp], taps)
        self.denominator = np.convolve(np.convolve([1.0, -1.0], [1.0, -1.0]),
                                       np.concatenate([[1.0], np.zeros(len(taps) + 1)]))
        self.f_hz = np.asarray(f_hz, dtype=float)
        z = np.exp(2j * np.pi * self.f_hz / lock.ref_hz)
        self.shape = np.polyval(self.numerator, z) / np.polyval(self.denominator, z)
        self.dac = np.polyval(taps[::-1], 1 / z)

    def closed(self, detector_gain):
        loop = detector_gain * self.shape
        return loop / (1 + loop)

    def radius(self, detector_gain):
        numerator = np.concatenate([np.zeros(len(self.denominator) - len(self.numerator)), self.numerator])
        return float(np.max(np.abs(np.roots(self.denominator + detector_gain * numerator))))


def linear_psds(lock, noise, f_hz, detector_gain, detector_var_lsb2, gains=None, shape=None):
    """Return the output phase PSD of each source, rad^2/Hz, through the linearised loop.

    The DCO's noise and the sigma-delta's pass through 1 - T, the detector's
    white error through T. The first-order sigma-delta leaves K u[n] on the
    phase, with u uniform over one code. gains gives Kp and Ki of the lock
    point, in lock unless told.
    """
    shape = shape or LinearLoop(lock, f_hz, gains)
    closed = shape.closed(detector_gain)
    rad_per_lsb = 2 * np.pi / RATIO
    white = 2 / lock.ref_hz
    return {
        "dco": noise_psd(noise, shape.f_hz) * np.abs(1 - closed) ** 2,
        "detector": detector_var_lsb2 * white * rad_per_lsb**2 * np.abs(closed) ** 2,
        "fine_code": shape.per_code**2 / 12 * white * rad_per_lsb**2 * np.abs(shape.dac) ** 2
                     * np.abs(1 - closed) ** 2,
    }


def stable(lock, detector_gain, gains=None):
    return LinearLoop(lock, [1.0], gains).radius(detector_gain) < 1


def scaled_gain(lock, factor):
    """Return the same lock point with the DCO's gain off by a factor."""
    gain_hz = factor * lock.gain_hz
    return replace(lock, gain_hz=gain_hz, f_code0_hz=RATIO * lock.ref_hz - gain_hz * lock.code)


def lock_figures(mode, lock, noise, factor=1.0):
    """Return the detector's gain, bandwidth and peaking of the loop linearised where it runs in lock.

    factor moves the DCO's gain away from the lock point's, with the gain
    scale held, as a calibration error would.
    """
    lock = scaled_gain(checked_lock(lock), finite("factor", factor, positive=True))
    detector_gain, _ = operating_point(mode, lock, noise)
    kp, ki = lock_gains(lock)
    figures = figures_at(tdc_gain(lock.gain_hz, lock.ref_hz), kp, ki, detector_gain, lock.ref_hz, lock.taps)
    return detector_gain, figures.bw_hz, figures.peaking_db


def detector_point(mode, sigma):
    """Return the detector's gain per LSB and its error variance, referred to its input, in LSB^2.

    The input is Gaussian with rms sigma about the lock point. The TDC gives
    e = 2k + 1 for a phase in [k, k + 1), the bang-bang flop the sign alone.
    The gain is E[x Q(x)] / sigma^2 and the error what Q leaves beyond it.
    """
    if mode == "bang_bang":
        return math.sqrt(2 / math.pi) / sigma, (math.pi / 2 - 1) * sigma**2
    span = min(math.ceil(10 * sigma) + 1, CYCLE_LSB // 2)
    edges = np.arange(-span, span + 1, dtype=float)
    levels = 2 * edges[:-1] + 1
    density = stats.norm.pdf(edges, scale=sigma)
    share = np.diff(stats.norm.cdf(edges, scale=sigma))
    gain = float(np.sum(levels * (density[:-1] - density[1:])))
    error = float(np.sum(levels**2 * share)) - gain**2 * sigma**2
    return gain, error / gain**2


def operating_point(mode, lock, noise):
    """Return the detector's gain and error variance at the phase rms the loop leaves it.

    The loop is linearised about the detector's gain at a Gaussian input of
    rms sigma, and sigma must equal the rms phase the loop then leaves at
    the detector, over the whole band up to Nyquist.
    """
    f_hz = np.geomspace(np.asarray(noise.f_hz)[0], lock.ref_hz / 2, LINEAR_POINTS)
    lsb2_per_rad2 = (RATIO / (2 * np.pi)) ** 2
    shape = LinearLoop(lock, f_hz)

    def excess(log_sigma):
        gain, error = detector_point(mode, math.exp(log_sigma))
        if shape.radius(gain) >= 1:
            return math.inf
        psds = linear_psds(lock, noise, f_hz, gain, error, shape=shape)
        variance = sum(float(np.trapezoid(psd, f_hz)) for psd in psds.values()) * lsb2_per_rad2
        return 0.5 * math.log(variance) - log_sigma

    # Scan down from a wide sigma to the first one that leaves more than it assumed
    grid = np.linspace(math.log(100.0), math.log(1e-4), 121)
    values = [excess(point) for point in grid]
    if values[0] >= 0:
        raise ModelError(f"{mode}: the linearised loop has no operating point below 100 LSB rms")
    crossing = next((index for index, value in enumerate(values) if value >= 0), None)
    if crossing is None:
        raise ModelError(f"{mode}: the linearised loop has no operating point above 1e-4 LSB rms")

    # Bisect it
    high, low = grid[crossing - 1], grid[crossing]
    for _ in range(50):
        middle = 0.5 * (low + high)
        if excess(middle) >= 0:
            low = middle
        else:
            high = middle
    return detector_point(mode, math.exp(high))


def cross_check(lock, noise, detector_gain, detector_var, gains=None):
    """Return the PSD grid, the PSD and the rms jitter of each source through the linearised loop."""
    if not stable(lock, detector_gain, gains):
        raise ModelError(f"the loop linearised at a detector gain of {detector_gain:.3g} is unstable")
    f_hz = np.geomspace(BAND_LOW_HZ, BAND_HIGH_HZ, LINEAR_POINTS)
    psds = linear_psds(lock, noise, f_hz, detector_gain, detector_var, gains)
    seconds_per_rad = 1 / (2 * np.pi * RATIO * lock.ref_hz)
    figures = {name: band_rms(f_hz, psd) * seconds_per_rad for name, psd in psds.items()}
    figures["total"] = math.sqrt(sum(value**2 for value in figures.values()))
    return f_hz, psds, figures


def dco_sources(lock, noise, detector_gain):
    """Return the rms jitter that each of the DCO's noise sources leaves through 1 - T in lock.

    A line's white and flicker parts count as one source where the noise
    names its lines, and every other component is a source of its own.
    """
    kp, ki = lock_gains(lock)
    system = closed_loop(tdc_gain(lock.gain_hz, lock.ref_hz), kp, ki, lock.taps, lock.ref_hz, detector_gain)
    f_hz = np.geomspace(BAND_LOW_HZ, BAND_HIGH_HZ, LINEAR_POINTS)
    rejection = np.abs(1 - frequency_response(system, f_hz, lock.ref_hz)) ** 2
    seconds_per_rad = 1 / (2 * np.pi * RATIO * lock.ref_hz)
    figures = {}
    sources = noise.sources() if hasattr(noise, "sources") else getattr(noise, "components", {})
    for name, values in sources.items():
        part = SimpleNamespace(f_hz=noise.f_hz, total=lambda values=values: values)
        figures[name] = band_rms(f_hz, noise_psd(part, f_hz) * rejection) * seconds_per_rad
    return figures


def jitter(mode, lock, noise, seed, refs=REFS, count_only=False):
    """Return the rms jitter, 10 kHz to 20 MHz, of the locked loop with the DCO's noise.

    The run's figure is an estimate from the simulated free-running noise, the
    quantizers and the logic's arithmetic. The linear figures of each source
    are its cross-check.
    """
    checked_mode(mode)
    checked_lock(lock)
    checked_noise(noise, lock.ref_hz)
    seed = register_value("seed", seed, high=2**63)
    refs = register_value("number of references", refs, low=2 * SEGMENT, high=10**8)
    started = time.process_time()

    # Synthesise the free-running DCO's phase, in LSB from zero
    generator = np.random.default_rng(seed)
    total = SETTLE_REFS + refs
    free = synthesize(noise, total, lock.ref_hz, generator) * RATIO / (2 * np.pi)
    free -= free[0]

    # Run the loop, and refuse a run that never reached its in-lock gains, lost lock or clamped
    progress(f"{mode}{', count only' if count_only else ''}: {refs} references after {SETTLE_REFS} to settle, "
             f"seed {seed}")
    result = run(mode, lock, total, noise_lsb=free, count_only=count_only)
    first = settled_in_lock(mode, result)
    acquisition = int(np.count_nonzero(~result.lock_gains[SETTLE_REFS:]))
    progress(f"{mode}: in-lock gains from reference {first}, acquisition gains on {acquisition} of the "
             f"{refs} references judged")

    # Take the output phase's PSD and integrate it
    output_s = result.phase_lsb[SETTLE_REFS:] * lock.lsb_s
    f_hz, psd_s2 = signal.welch(output_s, fs=lock.ref_hz, window="hann", nperseg=SEGMENT, detrend="constant")
    rms = band_rms(f_hz, psd_s2)
    psd = psd_s2 * (2 * np.pi * RATIO * lock.ref_hz) ** 2

    # Cross-check with the loop linearised where it runs, and in TDC mode as Budgets has it
    detector_gain, detector_var = operating_point(mode, lock, noise)
    linear_f_hz, linear_psd, linear_s = cross_check(lock, noise, detector_gain, detector_var)
    budget_s = cross_check(lock, noise, *BUDGET_DETECTOR, gains=register_gains)[2] if mode == "tdc" else {}
    components_s = dco_sources(lock, noise, detector_gain)
    cpu = time.process_time() - started
    progress(f"{mode}: random jitter estimate {rms * 1e12:.2f} ps rms from the run")
    progress(f"{mode}: linearised at {detector_gain:.3g} per LSB: {ps_list(linear_s)}")
    if components_s:
        progress(f"{mode}: DCO noise by source through 1 - T: {ps_list(components_s)}")
        progress(f"{mode}: shares of the DCO's jitter through 1 - T: {share_list(components_s)}")
    if budget_s:
        progress(f"{mode}: linearised at 2 per LSB with q^2/12 (Budgets): {ps_list(budget_s)}")
    progress(f"{mode}: {cpu:.1f} CPU s")
    return Jitter(mode=mode, rms_s=rms, phase_s=output_s, linear_s=linear_s, budget_s=budget_s,
                  components_s=components_s, f_hz=f_hz, psd=psd, linear_f_hz=linear_f_hz, linear_psd=linear_psd,
                  detector_gain=detector_gain, refs=refs, seed=seed, cpu_s=cpu)


def ps_list(figures):
    return ", ".join(f"{name} {value * 1e12:.2f}" for name, value in figures.items()) + " ps"


def jitter_shares(figures):
    """Return each source's share of the summed variance of independent rms jitter figures."""
    total = sum(value**2 for value in figures.values())
    if not total > 0:
        raise ModelError("the sources give no jitter to share")
    return {name: value**2 / total for name, value in figures.items()}


def share_list(figures):
    return ", ".join(f"{name} {share * 100:.1f}%" for name, share in jitter_shares(figures).items())


def supply_jitter_pp_s(lock, hz_per_volt, ripple_v=0.02, ripple_hz=1e6, mode="tdc"):
    """Return the peak-to-peak output phase, in seconds, that a supply sine leaves through the loop.

    The DCO moves by hz_per_volt times the ripple. The figure is twice the
    amplitude of the output phase's component at the ripple frequency, from a
    run with both quantizers and no random noise.
    """
    checked_mode(mode)
    checked_lock(lock)
    deviation = abs(finite("hz_per_volt", hz_per_volt)) * abs(finite("ripple_v", ripple_v))
    ripple_hz = finite("ripple_hz", ripple_hz, positive=True)
    if ripple_hz >= lock.ref_hz / 2:
        raise ModelError(f"a ripple at {ripple_hz:g} Hz is above the reference's Nyquist frequency")

    # Phase gained in each reference period, in LSB: the integral of the frequency deviation
    period_refs = lock.ref_hz / ripple_hz
    fit_refs = max(SETTLE_REFS, 64 * math.ceil(period_refs))
    total = SETTLE_REFS + fit_refs
    omega = 2 * np.pi * ripple_hz
    edges = np.arange(total + 1) / lock.ref_hz
    cycles = deviation / omega * (np.cos(omega * edges[:-1]) - np.cos(omega * edges[1:]))
    result = run(mode, lock, total, offset_lsb=RATIO * cycles)
    if result.clamped.any() or np.max(np.abs(result.phase_lsb)) >= CYCLE_LSB // 2:
        raise RippleRangeError("the supply ripple drove the loop out of the detector's range or clamped the code")
    in_lock = int(np.count_nonzero(result.lock_gains[SETTLE_REFS:]))
    progress(f"supply ripple: in-lock gains on {in_lock} of the {fit_refs} references fitted")

    # Fit the ripple's component
    times = edges[SETTLE_REFS:total]
    basis = np.column_stack([np.cos(omega * times), np.sin(omega * times), np.ones_like(times)])
    solution, *_ = np.linalg.lstsq(basis, result.phase_lsb[SETTLE_REFS:], rcond=None)
    pp = 2 * math.hypot(solution[0], solution[1]) * lock.lsb_s

    linear = supply_jitter_linear_s(lock, hz_per_volt, ripple_v, ripple_hz)
    progress(f"supply ripple {ripple_v * 1e3:g} mV at {ripple_hz / 1e6:g} MHz, {deviation / 1e3:.1f} kHz on the DCO: "
             f"{pp * 1e12:.2f} ps peak to peak from the run, {linear * 1e12:.2f} ps linearised")
    return pp


def supply_jitter_linear_s(lock, hz_per_volt, ripple_v=0.02, ripple_hz=1e6):
    """Return the peak-to-peak output phase of a supply sine through 1 - T of the linear loop, in seconds.

    A ripple too large for the run keeps the phase many LSB off, so the
    loop is the acquisition loop with the TDC at its linear gain.
    """
    checked_lock(lock)
    deviation = abs(finite("hz_per_volt", hz_per_volt)) * abs(finite("ripple_v", ripple_v))
    omega = 2 * np.pi * finite("ripple_hz", ripple_hz, positive=True)
    kp, ki = register_gains(lock)
    system = closed_loop(tdc_gain(lock.gain_hz, lock.ref_hz), kp, ki, lock.taps, lock.ref_hz)
    rejection = abs(1 - frequency_response(system, [ripple_hz], lock.ref_hz)[0])
    return 2 * deviation / (omega * RATIO * lock.ref_hz) * rejection


def drift_holds(lock, shift_ppm_end, refs, mode="tdc"):
    """Ramp the DCO's frequency in lock from zero to shift_ppm_end over refs references.

    The in-lock gains must be in use before the ramp starts. Lock holds
    unless lock_detect drops it (64 bad references, judged on p) or the
    fine code clamps. The excursion is the code's furthest move from the
    lock code.
    """
    checked_mode(mode)
    checked_lock(lock)
    shift = finite("shift_ppm_end", shift_ppm_end)
    refs = register_value("number of references", refs, low=2, high=10**8)

    # Ramp the frequency after the loop has settled at the lock code
    ramp = np.concatenate([np.zeros(SETTLE_REFS), np.linspace(0.0, shift * 1e-6, refs)])
    result = run(mode, lock, SETTLE_REFS + refs, offset_lsb=CYCLE_LSB * ramp)

    # Judge lock and the code over the ramp
    first = result.gains_from()
    if first is None or first >= SETTLE_REFS:
        raise ModelError(f"{mode}: the in-lock gains are not in use within the {SETTLE_REFS} settling references")
    lost = result.lost_after(SETTLE_REFS)
    clamped = bool(result.clamped[SETTLE_REFS:].any())
    codes = result.fine[SETTLE_REFS:]
    start = round(lock.code)
    excursion = float(np.max(np.abs(codes - lock.code)))
    outcome = DriftResult(locked=lost is None and not clamped, clamped=clamped, lost_at=lost, shift_ppm=shift,
                          code_start=start, code_min=int(codes.min()), code_max=int(codes.max()),
                          excursion_codes=excursion,
                          max_error_lsb=float(np.max(np.abs(result.phase_lsb[SETTLE_REFS:]))), refs=refs)
    progress(f"{mode}: drift of {shift:+.0f} ppm over {refs} references, code {start} to "
             f"{outcome.code_min}..{outcome.code_max}, " + ("lock holds" if outcome.locked else
             "code clamps" if clamped else f"lock lost at reference {lost}"))
    return outcome

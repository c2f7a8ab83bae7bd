# Free-running DCO phase noise

from dataclasses import dataclass, field

import numpy as np

from .errors import ModelError

GRID_POINTS = 4096


@dataclass
class Line:
    """Noise on control lines of the ring and the ring's frequency sensitivity to each line

    cross_v2_hz holds the single-sided cross spectra Re S_ab in V²/Hz, with
    (a, a) the line's own density and (a, b) = (b, a) given once.
    flicker_cross_v2_hz, where known, is the part of it from flicker.
    """
    f_hz: np.ndarray
    sensitivity_hz_per_v: dict
    cross_v2_hz: dict
    flicker_cross_v2_hz: dict = None


@dataclass
class RingNoise:
    """Measured ISF, device noise and line noise of the ring at one lock point

    Phases are in cycles after the node's rising mid-supply crossing. The node
    noise is the short-circuit current into one node, single-sided, A²/Hz,
    split into white and flicker, with flicker kept per source population
    (rows of samples, columns of f_hz).
    """
    f0_hz: float
    nodes: int
    isf_phase: np.ndarray
    isf_s_per_c: np.ndarray
    noise_phase: np.ndarray
    f_hz: np.ndarray
    white_a2_hz: np.ndarray
    flicker_a2_hz: dict
    lines: dict = field(default_factory=dict)
    cpu_s: float = 0.0


@dataclass
class PhaseNoise:
    """Single-sided S_phi(f) in rad²/Hz of the free-running DCO by source

    An estimate from the measured ISF, device noise and sensitivities, not
    from a noisy transient.
    """
    f0_hz: float
    f_hz: np.ndarray
    components: dict
    lines: tuple = ()

    def total(self):
        return sum(self.components.values())

    def sources(self):
        """S_phi by source, each line's white and flicker parts together and every other component alone"""
        sources = {}
        for name, values in self.components.items():
            source = next((line for line in self.lines if name in (line, f"{line}_white", f"{line}_flicker")), name)
            sources[source] = sources.get(source, 0.0) + values
        return sources

    def line_shares(self, f_hz):
        """Each line's share of the lines' S_phi at f_hz"""
        missing = [line for line in self.lines if line not in self.sources()]
        if not self.lines or missing:
            raise ModelError(f"no line components for {', '.join(missing) or 'any line'}")
        values = {line: float(log_interpolate(self.f_hz, self.sources()[line], f_hz)) for line in self.lines}
        total = sum(values.values())
        return {line: value / total for line, value in values.items()}

    def at(self, f_hz):
        return {name: log_interpolate(self.f_hz, values, f_hz) for name, values in self.components.items()}

    def corner_hz(self):
        """Highest offset at which the flicker components (named *_flicker) reach the others

        Returns the grid's ends when flicker stays below or above the rest
        across the whole grid.
        """
        flicker = sum(values for name, values in self.components.items() if name.endswith("_flicker"))
        rest = sum(values for name, values in self.components.items() if not name.endswith("_flicker"))
        ratio = np.log10(np.asarray(flicker + 0.0) / rest)
        above = np.flatnonzero(ratio >= 0)
        if len(above) == 0:
            return float(self.f_hz[0])
        last = above[-1]
        if last + 1 == len(ratio):
            return float(self.f_hz[-1])
        logs = np.log10(self.f_hz)
        fraction = ratio[last] / (ratio[last] - ratio[last + 1])
        return float(10 ** (logs[last] + fraction * (logs[last + 1] - logs[last])))


def log_interpolate(f_hz, values, at_hz):
    f_hz, values = np.asarray(f_hz, dtype=float), np.asarray(values, dtype=float)
    at_hz = np.asarray(at_hz, dtype=float)
    if np.any(values <= 0) or np.any(f_hz <= 0):
        raise ModelError("log-log interpolation needs positive frequencies and densities")
    if np.any(at_hz < f_hz[0] * (1 - 1e-9)) or np.any(at_hz > f_hz[-1] * (1 + 1e-9)):
        raise ModelError(f"offset outside {f_hz[0]:g} to {f_hz[-1]:g} Hz")
    return 10 ** np.interp(np.log10(at_hz), np.log10(f_hz), np.log10(values))


def periodic(phase, values, grid):
    """Values at the grid phases, linear between samples around the cycle"""
    phase = np.asarray(phase, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    if len(phase) < 2 or np.any(np.diff(phase) <= 0):
        raise ModelError("a periodic waveform needs two or more distinct phases")
    return np.interp(grid, np.concatenate([phase - 1, phase, phase + 1]),
                     np.concatenate([values, values, values]))


def check(ring):
    if not ring.f0_hz > 0 or ring.nodes < 1:
        raise ModelError(f"no carrier or no nodes: f0 {ring.f0_hz}, nodes {ring.nodes}")
    f_hz = np.asarray(ring.f_hz, dtype=float)
    if f_hz.ndim != 1 or len(f_hz) < 2 or np.any(np.diff(f_hz) <= 0) or f_hz[0] > 1e3 or f_hz[-1] < 100e6:
        raise ModelError("the noise grid must rise and span 1 kHz to 100 MHz")
    samples = len(ring.noise_phase)
    if np.shape(ring.white_a2_hz) != (samples, len(f_hz)):
        raise ModelError(f"white noise is {np.shape(ring.white_a2_hz)}, expected {(samples, len(f_hz))}")
    for name, values in ring.flicker_a2_hz.items():
        if np.shape(values) != (samples, len(f_hz)):
            raise ModelError(f"flicker noise of {name} is {np.shape(values)}, expected {(samples, len(f_hz))}")
    if len(ring.isf_phase) != len(ring.isf_s_per_c):
        raise ModelError("ISF phases and values differ in length")
    for values in [ring.white_a2_hz, ring.isf_s_per_c, *ring.flicker_a2_hz.values()]:
        if not np.all(np.isfinite(values)):
            raise ModelError("a measured value is not finite")


def line_density(sensitivities, line_f_hz, cross_v2_hz, f_hz):
    """Frequency noise density in Hz²/Hz from the lines, correlation included"""
    line_f_hz = np.asarray(line_f_hz, dtype=float)
    if f_hz[0] < line_f_hz[0] * (1 - 1e-9) or f_hz[-1] > line_f_hz[-1] * (1 + 1e-9):
        raise ModelError("the line noise does not cover the noise grid")
    total = np.zeros(len(f_hz))
    for (first, second), spectrum in cross_v2_hz.items():
        if np.shape(spectrum) != line_f_hz.shape or first not in sensitivities or second not in sensitivities:
            raise ModelError(f"line spectrum ({first}, {second}) does not match its grid or sensitivities")
        weight = sensitivities[first] * sensitivities[second]
        if first != second:
            weight *= 2
        total += weight * np.interp(np.log10(f_hz), np.log10(line_f_hz), spectrum)
    if np.any(total <= 0):
        raise ModelError("line noise is not positive, so its cross spectra do not fit its own densities")
    return total


def phase_noise(ring_noise):
    """Single-sided S_phi(f) of the free-running DCO by source"""
    ring = ring_noise
    check(ring)
    f_hz = np.asarray(ring.f_hz, dtype=float)
    grid = (np.arange(GRID_POINTS) + 0.5) / GRID_POINTS
    isf = periodic(ring.isf_phase, ring.isf_s_per_c, grid)
    to_phase = (2 * np.pi * ring.f0_hz) ** 2 / (2 * np.pi * f_hz) ** 2

    # Pass white noise through the rms of ISF times noise envelope
    # The white level is taken at the top of the grid, which is nearest the carrier.
    white = periodic(ring.noise_phase, ring.white_a2_hz[:, -1], grid)
    rate = ring.nodes * np.mean(isf ** 2 * white)
    components = {"ring_white": to_phase * rate}

    # Pass flicker through the dc value of ISF times noise envelope
    # Each population (pfets, nfets) is one source whose density follows
    # its devices' bias through the cycle. Its devices conduct in the same part
    # of the cycle, so taking them as one source is exact when their envelopes
    # share a shape. Populations, and nodes, are independent. A tail device
    # feeds both outputs of its stage in turn, so if its two shares add
    # coherently this understates its flicker by up to 3 dB.
    flicker = np.zeros(len(f_hz))
    for values in ring.flicker_a2_hz.values():
        for column in range(len(f_hz)):
            envelope = np.sqrt(periodic(ring.noise_phase, values[:, column], grid))
            flicker[column] += ring.nodes * np.mean(isf * envelope) ** 2
    components["ring_flicker"] = to_phase * flicker

    # Pass the lines through their sensitivities
    # A line whose sources have no flicker (resistors and diodes alone) keeps its whole noise as white.
    for name, line in ring.lines.items():
        flicker = line.flicker_cross_v2_hz
        if flicker is None:
            components[name] = line_density(line.sensitivity_hz_per_v, line.f_hz, line.cross_v2_hz, f_hz) / f_hz ** 2
            continue
        if not any(np.any(np.asarray(values) != 0) for values in flicker.values()):
            flicker = {}
        white = {pair: line.cross_v2_hz[pair] - flicker.get(pair, 0.0) for pair in line.cross_v2_hz}
        for part, cross in (("white", white), ("flicker", flicker)):
            if cross:
                components[f"{name}_{part}"] = (line_density(line.sensitivity_hz_per_v, line.f_hz, cross, f_hz)
                                                / f_hz ** 2)
    return PhaseNoise(ring.f0_hz, f_hz, components, tuple(ring.lines))


def integrated_jitter_s(f_hz, s_phi, f0_hz, f_low=10e3, f_high=20e6):
    """rms jitter in seconds from single-sided S_phi, power law between grid points"""
    f_hz, s_phi = np.asarray(f_hz, dtype=float), np.asarray(s_phi, dtype=float)
    if f_hz.ndim != 1 or f_hz.shape != s_phi.shape or len(f_hz) < 2 or np.any(np.diff(f_hz) <= 0):
        raise ModelError("a rising frequency grid and one density per point are needed")
    if not 0 < f_low < f_high or f_low < f_hz[0] * (1 - 1e-9) or f_high > f_hz[-1] * (1 + 1e-9):
        raise ModelError(f"band {f_low:g} to {f_high:g} Hz is outside the grid {f_hz[0]:g} to {f_hz[-1]:g} Hz")
    if np.any(s_phi <= 0) or not np.all(np.isfinite(s_phi)):
        raise ModelError("densities must be positive and finite")

    # Clip the grid to the band
    inside = (f_hz > f_low) & (f_hz < f_high)
    edges = [f_low, *f_hz[inside], f_high]
    values = log_interpolate(f_hz, s_phi, edges)

    # Integrate each segment as a power law
    total = 0.0
    for (f1, s1), (f2, s2) in zip(zip(edges, values), zip(edges[1:], values[1:])):
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(np.sqrt(total) / (2 * np.pi * f0_hz))

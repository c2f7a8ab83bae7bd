# Behavioural DCO, counter and sampler
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CODES = (0, 64, 128, 192, 255)
BANDS = 16
CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"

# The DAC settles as a fast lag plus a slow tail, as the transistor DAC does after a full-scale step
FAST_TAU_S = 5e-9
SLOW_TAU_S = 300e-9
SLOW_SHARE = 0.03

COUNT_MODULO = 64
LSB_PER_CYCLE = 16


class TableError(ValueError):
    pass


class TuningTable:
    def __init__(self, rows, name="table"):
        self.name = name
        self.rows = {band: np.array(values, dtype=float) * 1e6 for band, values in rows.items()}

    def frequency(self, band, code):
        return float(np.interp(code, CODES, self.rows[band]))

    def gain(self, band, code):
        """Slope in Hz a code of the segment holding code"""
        segment = min(max(np.searchsorted(CODES, code, side="right") - 1, 0), len(CODES) - 2)
        low, high = CODES[segment], CODES[segment + 1]
        return (self.rows[band][segment + 1] - self.rows[band][segment]) / (high - low)

    def code_for(self, band, frequency):
        return float(np.interp(frequency, self.rows[band], CODES))

    def span(self, band):
        return self.rows[band][0], self.rows[band][-1]

    def room(self, band, frequency):
        """Room left on the shorter side of the band's fine range, negative outside it"""
        low, high = self.span(band)
        return min(frequency - low, high - frequency)


def read_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error

    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        where = f"{path.name} line {number}"

        # Check the header
        if fields[0] == "band":
            if fields[1:] != [f"code{code}" for code in CODES]:
                raise TableError(f"{where}: header is not band,{','.join(f'code{c}' for c in CODES)}")
            continue

        # Check one row
        if len(fields) != 1 + len(CODES):
            raise TableError(f"{where}: {len(fields)} fields, expected {1 + len(CODES)}")
        try:
            band = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise TableError(f"{where}: {error}") from error
        if not 0 <= band < BANDS:
            raise TableError(f"{where}: band {band} out of 0..{BANDS - 1}")
        if band in rows:
            raise TableError(f"{where}: band {band} given twice")
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise TableError(f"{where}: frequencies must be finite and positive")
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise TableError(f"{where}: frequency does not rise with the fine code")
        rows[band] = values

    missing = sorted(set(range(BANDS)) - set(rows))
    if missing:
        raise TableError(f"{path.name}: no rows for bands {missing}")
    return TuningTable(rows, path.stem)


def corner_table(corner, folder=CASES):
    return read_table(Path(folder) / f"tuning_{corner}.csv")


def code_valid(code):
    """Validity of a sampled code as the decoder judges it"""
    run_ends = sum(1 for k in range(16) if (code >> k) & 1 and not (code >> ((k + 1) % 16)) & 1)
    agreeing = sum(1 for k in range(8) if ((code >> k) ^ (code >> (k + 8))) & 1 == 0)
    return run_ends == 1 and agreeing <= 1


def decode(code, early, late, switch=8):
    """Phase word of 10 bits from a code and its two count captures, as the decoder forms it"""
    fraction = 0
    for k in range(16):
        if (code >> k) & 1 and not (code >> ((k + 1) % 16)) & 1:
            fraction = k
    count = (early - 1) % COUNT_MODULO if fraction >= switch else late
    return 16 * count + fraction


def frequency_word(previous, word):
    """Frequency word from two successive 10-bit phase words, wrapped to -512..511"""
    return (word - previous - 256 + 512) % 1024 - 512


@dataclass
class DcoOptions:
    ppm: float = 0.0
    ramp: tuple = None
    gain: float = 1.0
    frozen_hz: float = None
    clamp: tuple = (0, 255)
    latch_at: float = None
    dead: bool = False
    release_phase: float = None
    noise_lsb: float = 0.0
    boundary_lsb: float = 0.0
    stuck_high: int = 0
    stuck_low: int = 0
    garble: float = 0.0
    seed: int = 1


class Dco:
    def __init__(self, table, options=None):
        self.table = table
        self.options = options or DcoOptions()
        self.random = np.random.default_rng(self.options.seed)
        self.time = 0.0
        self.theta = 0.0
        self.band = 8
        self.code = 128.0
        self.fast = 0.0
        self.slow = 0.0
        self.bias = False
        self.start = False
        self.latched = False
        self.latch_pending = self.options.latch_at is not None
        self.released = False
        self.origin = 0
        self.restarts = 0

    # Ring state
    @property
    def running(self):
        return self.bias and self.start and not self.latched and not self.options.dead

    def offset_ppm(self, time):
        ppm = self.options.ppm
        if self.options.ramp:
            begin, end, final = self.options.ramp
            share = min(max((time - begin) / (end - begin), 0.0), 1.0)
            ppm += final * share
        return ppm

    def frequency_of(self, level, time):
        options = self.options
        if options.frozen_hz is not None:
            return options.frozen_hz
        middle = self.table.frequency(self.band, 128)
        frequency = middle + options.gain * (self.table.frequency(self.band, level) - middle)
        return frequency * (1 + 1e-6 * self.offset_ppm(time))

    def level(self):
        return self.code - self.fast - self.slow

    def frequency(self):
        return self.frequency_of(self.level(), self.time) if self.running else 0.0

    # Phase integration
    def advance(self, time):
        if self.latch_pending and self.options.latch_at <= time:
            self._integrate(max(self.options.latch_at, self.time))
            if self.running:
                self.latched = True
                self.latch_pending = False
        self._integrate(time)

    def _integrate(self, time):
        step = time - self.time
        if step <= 0:
            return
        fast_decay = math.exp(-step / FAST_TAU_S)
        slow_decay = math.exp(-step / SLOW_TAU_S)
        if self.running:
            # Integrate the DAC's exponentials exactly, and the tuning law as its chord between the levels
            start = self.level()
            end = self.code - self.fast * fast_decay - self.slow * slow_decay
            mean = self.code - (self.fast * FAST_TAU_S * (1 - fast_decay)
                                + self.slow * SLOW_TAU_S * (1 - slow_decay)) / step
            middle = self.time + step / 2
            start_hz = self.frequency_of(start, middle)
            if abs(end - start) < 1e-9:
                mean_hz = start_hz
            else:
                end_hz = self.frequency_of(end, middle)
                mean_hz = start_hz + (end_hz - start_hz) * (mean - start) / (end - start)
            self.theta += mean_hz * step
        self.fast *= fast_decay
        self.slow *= slow_decay
        self.time = time

    # Controls from the logic
    def set_fine(self, code):
        low, high = self.options.clamp
        target = float(min(max(code, low), high))
        step = target - self.code
        if step:
            self.fast += (1 - SLOW_SHARE) * step
            self.slow += SLOW_SHARE * step
            self.code = target

    def apply(self, time, band, fine, bias_enable, ring_start, divider_reset_n):
        self.advance(time)
        self.band = band
        self.set_fine(fine)
        if not ring_start and self.latched:
            self.latched = False
            self.restarts += 1
        self.bias = bool(bias_enable)
        self.start = bool(ring_start)
        if divider_reset_n and not self.released:
            if self.options.release_phase is not None:
                self.theta = math.floor(self.theta) + self.options.release_phase
            self.origin = math.floor(self.theta)
        self.released = bool(divider_reset_n)

    def shift_phase(self, cycles):
        self.theta += cycles

    # Counter
    def counter_phase(self):
        return self.theta - self.origin if self.released else 0.0

    def count3(self):
        return int(self.counter_phase() // 8) % 2 if self.released else 0

    def next_count3_edge(self):
        """Predicted time of the next count3 edge, None when the counter cannot move"""
        if not self.released or not self.running:
            return None
        phase = self.counter_phase()
        remaining = 8 * (math.floor(phase / 8) + 1) - phase
        return float(self.time + max(remaining, 1e-6) / self.frequency_of(self.level(), self.time))

    # Sampler
    def sample(self):
        """Code and count captures for a reference edge at the current time"""
        options = self.options
        theta = self.theta
        if self.running and options.noise_lsb:
            theta += self.random.normal(0.0, options.noise_lsb) / LSB_PER_CYCLE
        fraction_lsb = float(theta % 1.0) * LSB_PER_CYCLE

        code = 0
        for k in range(16):
            if (fraction_lsb - k) % 16 < 8:
                code |= 1 << k

        # Let the pair at a boundary read alike, as flops at zero input do
        nearest = round(fraction_lsb)
        if abs(fraction_lsb - nearest) < options.boundary_lsb:
            pair = nearest % 8
            mask = (1 << pair) | (1 << (pair + 8))
            code = code | mask if self.random.random() < 0.5 else code & ~mask

        code = self._spoil(code)

        if self.released:
            phase = theta - self.origin
            whole = math.floor(phase)
            part = phase - whole
            late = int(whole + (part >= 10 / 16)) % COUNT_MODULO
            early = int(whole + (part >= 6 / 16)) % COUNT_MODULO
        else:
            late = early = 0
        return code, early, late

    def _spoil(self, code):
        options = self.options
        code = (code | options.stuck_high) & ~options.stuck_low & 0xFFFF
        if options.garble and self.random.random() < options.garble:
            # Keep bits 2 and 10 so the bang-bang flop still reads true
            while True:
                mask = int(self.random.integers(1, 1 << 16)) & ~((1 << 2) | (1 << 10))
                if mask and not code_valid(code ^ mask):
                    return code ^ mask
        return code

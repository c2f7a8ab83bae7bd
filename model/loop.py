# Sampled time-domain loop

import argparse
import csv
import math
import sys
from dataclasses import dataclass

import numpy as np

from .errors import ModelError
from .linear import CYCLE_LSB, KI_REGISTER, KP_REGISTER, RATIO, REF_HZ, SCALE_ONE
from .linear import register_figures, register_value, tdc_gain
from .registers import TDC_INTEGRAL_LOCK, TDC_PROPORTIONAL_LOCK

FRACTION_BITS = 19
CODE_MAX = 0xFF << FRACTION_BITS
TARGET_RESET = 2
SETTLE_LIMIT_LSB = 2.0
FREQUENCY_WINDOW = 40
COLUMNS = ("index", "err_unwrapped_lsb", "e", "fine", "lock_gains")

# lock_detect's counts
LOCK_REFS = 128
TOGGLE_REFS = 16
TOGGLE_SATURATED = 31
BAD_PHASE_LSB = 8
SLIP_LSB = 16
BAD_REFS = 64
GOOD_REFS = 16
LARGE_ERROR = 4
RETURN_REFS = 128
RUN_REFS = 12
LOCK_PHASE = 2


def clamp(value):
    return min(max(value, 0), CODE_MAX)


def proportional_term(e, proportional_scaled, lock_gains=False):
    """Return P in 2^-19 code: kp s 2^9 e with acquisition gains, kp_lock s 2^6 e in lock."""
    return (64 if lock_gains else 512) * proportional_scaled * e


def integral_step(e, integral_scaled, lock_gains=False):
    """Return I in 2^-19 code: ki s 2^3 e with acquisition gains, ki_lock s e in lock."""
    return (1 if lock_gains else 8) * integral_scaled * e


class LoopFilter:
    """loop_filter in one mode, one call per rising edge of ref_clock."""

    def __init__(self, preset, scale=SCALE_ONE, kp=KP_REGISTER, ki=KI_REGISTER, kp_lock=TDC_PROPORTIONAL_LOCK,
                 ki_lock=TDC_INTEGRAL_LOCK):
        self.scaled = {False: (kp * scale, ki * scale), True: (kp_lock * scale, ki_lock * scale)}
        self.integrator = preset << FRACTION_BITS
        self.level = preset << FRACTION_BITS
        self.dither = 0
        self.fine = preset

    def step(self, e, valid=True, lock_gains=False):
        # Hold integrator and level on an invalid code
        if valid:
            proportional, integral = self.scaled[bool(lock_gains)]
            self.integrator = clamp(self.integrator - integral_step(e, integral, lock_gains))
            self.level = clamp(self.integrator - proportional_term(e, proportional, lock_gains))

        # Dither the LSB with the carry of a 4-bit accumulator
        total = self.dither + ((self.level >> (FRACTION_BITS - 4)) & 0xF)
        self.dither = total & 0xF
        self.fine = (self.level >> FRACTION_BITS) + (total >> 4)
        return self.fine


def signed_word(value):
    value %= CYCLE_LSB
    return value - CYCLE_LSB if value >= CYCLE_LSB // 2 else value


class LockDetect:
    """lock_detect with the loop closed and the mode held, one call per rising edge of ref_clock.

    The loop closes at the first call, so started is clear there. The phase 2
    flop is taken as having held its level for TOGGLE_SATURATED references
    before the close. lock_gains is the gain set the filter uses at the next
    call. In lock, p is judged against the lock point: the target in TDC
    mode, and in bang-bang mode the phase 2 boundary nearest p as lock rose.
    """

    def __init__(self, target, bang_bang=False, word=None, phase2=False):
        self.target = target
        self.bang_bang = bang_bang
        self.started = False
        self.word_before = target if word is None else word
        self.phase2_before = phase2
        self.since_toggle = TOGGLE_SATURATED
        self.in_window = 0
        self.bad_count = 0
        self.good_run = 0
        self.large_before = False
        self.return_count = 0
        self.lock = False
        self.lock_gains = False
        self.lock_point = target

    def step(self, phase_error, valid, word, phase2):
        """Register one reference and return 1 at a loss of lock."""
        tdc_good = valid and abs(phase_error) == 1
        bang_good = (self.started and word >> 4 == self.word_before >> 4
                     and self.since_toggle < TOGGLE_REFS)
        window_good = bang_good if self.bang_bang else tdc_good
        offset = signed_word(word - self.lock_point)
        slip = signed_word(word - self.word_before)
        bad = abs(offset) > BAD_PHASE_LSB or abs(slip) >= SLIP_LSB
        large = abs(2 * offset + 1) > LARGE_ERROR
        held = (self.bang_bang and not valid and phase2 == self.phase2_before
                and self.since_toggle >= RUN_REFS - 2)
        loss = False

        if not self.lock:
            self.in_window = self.in_window + 1 if window_good else 0
            if window_good and self.in_window >= LOCK_REFS:
                self.lock = self.lock_gains = True
                self.return_count = 0
                self.lock_point = nearest_boundary(word) if self.bang_bang else self.target
        else:
            # Count bad references, cleared only by a run of good ones
            if bad:
                self.good_run = 0
                if self.bad_count + 1 >= BAD_REFS:
                    self.lock = self.lock_gains = False
                    self.bad_count = self.in_window = self.return_count = 0
                    loss = True
                else:
                    self.bad_count += 1
            elif self.good_run + 1 >= GOOD_REFS:
                self.good_run = self.bad_count = 0
            else:
                self.good_run += 1

            # Step back to the acquisition gains on two large references or a long run of the phase 2 flop,
            # and on after 128 good ones
            if self.lock:
                if self.lock_gains:
                    if (large and self.large_before) or held:
                        self.lock_gains = False
                    self.return_count = 0
                elif window_good:
                    self.return_count += 1
                    if self.return_count >= RETURN_REFS:
                        self.lock_gains = True
                        self.return_count = 0
                else:
                    self.return_count = 0
                self.large_before = large
        if not self.lock:
            self.bad_count = self.good_run = 0
            self.large_before = False

        self.word_before = word
        if phase2 != self.phase2_before:
            self.since_toggle = 0
        elif self.since_toggle != TOGGLE_SATURATED:
            self.since_toggle += 1
        self.phase2_before = phase2
        self.started = True
        return loss


def nearest_boundary(word):
    """Return the phase 2 boundary nearest the phase word p."""
    return (LOCK_PHASE + 16 * ((word - LOCK_PHASE + 8) // 16)) % CYCLE_LSB


def detector(error_lsb, target=TARGET_RESET):
    """Return the phase word p and the filter input e for a phase error in LSB."""
    word = math.floor(target + error_lsb) % CYCLE_LSB
    return word, 2 * signed_word(word - target) + 1


def count_word(word):
    """Return the phase word that the decoder forms from the count alone, for an invalid code.

    The late count steps at fraction 10 of the word p, so the count-only
    word is p rounded to a multiple of 16, with fractions 10 to 15 going up.
    """
    return 16 * ((word + 6) // 16) % CYCLE_LSB


def phase2(word):
    """Return the phase 2 flop's bit for the phase word p of a valid code.

    The code's run of eight ones ends at p mod 16, so bit 2 is set for
    p mod 16 from 2 to 9, and its edge is the p = 2 boundary of the TDC.
    """
    return (word - LOCK_PHASE) % 16 < 8


@dataclass
class Run:
    index: np.ndarray
    err_unwrapped_lsb: np.ndarray
    e: np.ndarray
    fine: np.ndarray
    word: np.ndarray
    lock: np.ndarray
    lock_gains: np.ndarray
    k_lsb: float
    ref_hz: float


def _positive(name, value):
    if not (isinstance(value, (int, float, np.integer, np.floating)) and math.isfinite(value)
            and value > 0):
        raise ModelError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def simulate(f_code0_hz, gain_hz, preset, refs, scale=SCALE_ONE, kp=KP_REGISTER,
             ki=KI_REGISTER, target=TARGET_RESET, start_error_lsb=0.0, ref_hz=REF_HZ,
             kp_lock=TDC_PROPORTIONAL_LOCK, ki_lock=TDC_INTEGRAL_LOCK, phase_steps=None):
    """Run the closed loop in TDC mode from a manual-mode start.

    Index n is reference edge n, and index 0 is the first sample the closed
    loop acts on. err_unwrapped_lsb[n] is the DCO phase less the lock point
    at that edge, in LSB before quantization, positive when the DCO is ahead.
    fine[n] is the code registered at edge n and held to edge n + 1, so
    fine[0] and fine[1] are the preset and the sample at edge n first sets
    fine[n + 2]. lock_gains[n] is the gain set the sample at edge n is
    filtered with, and lock[n] the lock flag registered at edge n.
    phase_steps maps an index to a phase, in LSB, added to the DCO's phase
    just before that edge.
    """
    f_code0_hz = _positive("code 0 frequency", f_code0_hz)
    gain_hz = _positive("DCO gain", gain_hz)
    ref_hz = _positive("reference frequency", ref_hz)
    preset = register_value("preset code", preset)
    scale = register_value("gain scale", scale, low=1)
    kp = register_value("kp", kp)
    ki = register_value("ki", ki)
    kp_lock = register_value("kp_lock", kp_lock)
    ki_lock = register_value("ki_lock", ki_lock)
    target = register_value("target", target)
    refs = register_value("number of references", refs, low=1, high=10**8)
    if not (isinstance(start_error_lsb, (int, float, np.integer, np.floating))
            and math.isfinite(start_error_lsb)):
        raise ModelError(f"start error must be a finite number, got {start_error_lsb!r}")
    steps = dict(phase_steps or {})
    if not all(isinstance(index, int) and math.isfinite(value) for index, value in steps.items()):
        raise ModelError(f"phase steps must map indices to finite phases, got {phase_steps!r}")

    # Tabulate the phase gained per reference at each code
    codes = np.arange(256)
    advance = CYCLE_LSB * (f_code0_hz + gain_hz * codes - RATIO * ref_hz) / (RATIO * ref_hz)

    error = np.empty(refs)
    e = np.empty(refs, dtype=int)
    word = np.empty(refs, dtype=int)
    lock = np.zeros(refs, dtype=bool)
    gains = np.zeros(refs, dtype=bool)
    fine = np.empty(refs + 2, dtype=int)
    fine[0] = fine[1] = preset
    loop_filter = LoopFilter(preset, scale, kp, ki, kp_lock, ki_lock)
    detect = LockDetect(target, word=detector(start_error_lsb, target)[0])

    # Sample, filter two edges later with the gain set in use, integrate the DCO phase
    phase = float(start_error_lsb)
    for n in range(refs):
        phase += steps.get(n, 0.0)
        error[n] = phase
        word[n], e[n] = detector(phase, target)
        gains[n] = detect.lock_gains
        fine[n + 2] = loop_filter.step(int(e[n]), lock_gains=gains[n])
        detect.step(int(e[n]), True, int(word[n]), phase2(int(word[n])))
        lock[n] = detect.lock
        phase += advance[fine[n]]

    return Run(index=np.arange(refs), err_unwrapped_lsb=error, e=e, fine=fine[:refs], word=word, lock=lock,
               lock_gains=gains, k_lsb=tdc_gain(gain_hz, ref_hz), ref_hz=ref_hz)


def settle_refs(error_lsb, limit=SETTLE_LIMIT_LSB):
    """Return the first index from which every error stays within the limit, or None."""
    outside = np.nonzero(np.abs(np.asarray(error_lsb)) > limit)[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(error_lsb) - 1:
        return None
    return int(outside[-1] + 1)


def frequency_error_ppm(error_lsb, window=FREQUENCY_WINDOW):
    """Return the DCO's mean frequency error over the last window references."""
    window = min(window, len(error_lsb) - 1)
    if window < 1:
        raise ModelError("a frequency needs at least two references")
    drift = error_lsb[-1] - error_lsb[-1 - window]
    return float(1e6 * drift / (CYCLE_LSB * window))


def write_run(path, run):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for n, error, e, fine, gains in zip(run.index, run.err_unwrapped_lsb, run.e, run.fine, run.lock_gains):
            writer.writerow([int(n), f"{error:.9g}", int(e), int(fine), int(gains)])


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def figure(name, value):
    if isinstance(value, int):
        print(f"{name} = {value}", flush=True)
    else:
        print(f"{name} = {value:.6g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.loop",
                                     description="Run the sampled loop model from a manual-mode start.")
    parser.add_argument("--f-code0-hz", type=float, required=True, help="DCO frequency at fine code 0")
    parser.add_argument("--gain-hz", type=float, required=True, help="DCO gain in Hz per fine code")
    parser.add_argument("--preset-code", type=int, required=True, help="fine register at loop closure")
    parser.add_argument("--scale", type=int, required=True, help="gain scale register, 64 is 1.0")
    parser.add_argument("--start-error-lsb", type=float, required=True,
                        help="phase error at index 0, positive when the DCO is ahead")
    parser.add_argument("--refs", type=int, required=True, help="number of reference edges")
    parser.add_argument("--target", type=int, default=TARGET_RESET, help="target phase word")
    parser.add_argument("--kp", type=int, default=KP_REGISTER, help="TDC proportional gain register")
    parser.add_argument("--ki", type=int, default=KI_REGISTER, help="TDC integral gain register")
    parser.add_argument("--kp-lock", type=int, default=TDC_PROPORTIONAL_LOCK,
                        help="TDC in-lock proportional gain register, in eighths")
    parser.add_argument("--ki-lock", type=int, default=TDC_INTEGRAL_LOCK,
                        help="TDC in-lock integral gain register, in eighths")
    parser.add_argument("--ref-hz", type=float, default=REF_HZ, help="reference frequency")
    parser.add_argument("--out", required=True, help="per-reference CSV to write")
    options = parser.parse_args(argv)

    try:
        # Run the time-domain loop
        progress(f"{options.refs} references from {options.start_error_lsb:g} LSB, "
                 f"preset {options.preset_code}, scale {options.scale}")
        run = simulate(options.f_code0_hz, options.gain_hz, options.preset_code, options.refs,
                       scale=options.scale, kp=options.kp, ki=options.ki, target=options.target,
                       start_error_lsb=options.start_error_lsb, ref_hz=options.ref_hz,
                       kp_lock=options.kp_lock, ki_lock=options.ki_lock)
        write_run(options.out, run)
        progress(f"wrote {options.out}")

        # Report settling and the final state
        settled = settle_refs(run.err_unwrapped_lsb)
        figure("settled", int(settled is not None))
        figure("settle_refs", settled if settled is not None else options.refs)
        figure("final_err_lsb", float(run.err_unwrapped_lsb[-1]))
        figure("final_fine", int(run.fine[-1]))
        if options.refs >= 2:
            figure("freq_err_ppm", frequency_error_ppm(run.err_unwrapped_lsb))
        locked = np.flatnonzero(run.lock)
        figure("lock_refs", int(locked[0]) if len(locked) else options.refs)

        # Report the linear loop at the same gain
        progress(f"linear loop at K = {run.k_lsb:.4g} LSB per code per reference")
        linear = register_figures(run.k_lsb, options.scale / SCALE_ONE, options.kp, options.ki,
                                  options.ref_hz)
        figure("bw_mhz", linear.bw_hz / 1e6)
        figure("peaking_db", linear.peaking_db)
    except (ModelError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

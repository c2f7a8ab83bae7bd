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

CODE_MAX = 0xFF0000
FRACTION_BITS = 16
TARGET_RESET = 2
SETTLE_LIMIT_LSB = 2.0
FREQUENCY_WINDOW = 40
COLUMNS = ("index", "err_unwrapped_lsb", "e", "fine")


def clamp(value):
    return min(max(value, 0), CODE_MAX)


def proportional_term(e, proportional_scaled):
    """Return P = 64 kp s e in 1/65536 code."""
    return 64 * proportional_scaled * e


def integral_step(e, integral_scaled):
    """Return I = ki s e in 1/65536 code."""
    return integral_scaled * e


class LoopFilter:
    """The TDC-mode filter of loop_filter, one call per rising edge of ref_clock."""

    def __init__(self, preset, scale=SCALE_ONE, kp=KP_REGISTER, ki=KI_REGISTER):
        self.proportional_scaled = kp * scale
        self.integral_scaled = ki * scale
        self.integrator = preset << FRACTION_BITS
        self.level = preset << FRACTION_BITS
        self.dither = 0
        self.fine = preset

    def step(self, e, valid=True):
        # Hold integrator and level on an invalid code
        if valid:
            self.integrator = clamp(self.integrator - integral_step(e, self.integral_scaled))
            self.level = clamp(self.integrator - proportional_term(e, self.proportional_scaled))

        # Dither the LSB with the carry of a 4-bit accumulator
        total = self.dither + ((self.level >> (FRACTION_BITS - 4)) & 0xF)
        self.dither = total & 0xF
        self.fine = (self.level >> FRACTION_BITS) + (total >> 4)
        return self.fine


def detector(error_lsb, target=TARGET_RESET):
    """Return the phase word p and the filter input e for a phase error in LSB."""
    word = math.floor(target + error_lsb) % CYCLE_LSB
    difference = (word - target) % CYCLE_LSB
    if difference >= CYCLE_LSB // 2:
        difference -= CYCLE_LSB
    return word, 2 * difference + 1


@dataclass
class Run:
    index: np.ndarray
    err_unwrapped_lsb: np.ndarray
    e: np.ndarray
    fine: np.ndarray
    word: np.ndarray
    k_lsb: float
    ref_hz: float


def _positive(name, value):
    if not (isinstance(value, (int, float, np.integer, np.floating)) and math.isfinite(value)
            and value > 0):
        raise ModelError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def simulate(f_code0_hz, gain_hz, preset, refs, scale=SCALE_ONE, kp=KP_REGISTER,
             ki=KI_REGISTER, target=TARGET_RESET, start_error_lsb=0.0, ref_hz=REF_HZ):
    """Run the closed loop in TDC mode from a manual-mode start.

    Index n is reference edge n, and index 0 is the first sample the closed
    loop acts on. err_unwrapped_lsb[n] is the DCO phase less the lock point
    at that edge, in LSB before quantization, positive when the DCO is ahead.
    fine[n] is the code registered at edge n and held to edge n + 1, so
    fine[0] and fine[1] are the preset and the sample at edge n first sets
    fine[n + 2].
    """
    f_code0_hz = _positive("code 0 frequency", f_code0_hz)
    gain_hz = _positive("DCO gain", gain_hz)
    ref_hz = _positive("reference frequency", ref_hz)
    preset = register_value("preset code", preset)
    scale = register_value("gain scale", scale, low=1)
    kp = register_value("kp", kp)
    ki = register_value("ki", ki)
    target = register_value("target", target)
    refs = register_value("number of references", refs, low=1, high=10**8)
    if not (isinstance(start_error_lsb, (int, float, np.integer, np.floating))
            and math.isfinite(start_error_lsb)):
        raise ModelError(f"start error must be a finite number, got {start_error_lsb!r}")

    # Tabulate the phase gained per reference at each code
    codes = np.arange(256)
    advance = CYCLE_LSB * (f_code0_hz + gain_hz * codes - RATIO * ref_hz) / (RATIO * ref_hz)

    error = np.empty(refs)
    e = np.empty(refs, dtype=int)
    word = np.empty(refs, dtype=int)
    fine = np.empty(refs + 2, dtype=int)
    fine[0] = fine[1] = preset
    loop_filter = LoopFilter(preset, scale, kp, ki)

    # Sample, filter two edges later, integrate the DCO phase
    phase = float(start_error_lsb)
    for n in range(refs):
        error[n] = phase
        word[n], e[n] = detector(phase, target)
        fine[n + 2] = loop_filter.step(int(e[n]))
        phase += advance[fine[n]]

    return Run(index=np.arange(refs), err_unwrapped_lsb=error, e=e, fine=fine[:refs], word=word,
               k_lsb=tdc_gain(gain_hz, ref_hz), ref_hz=ref_hz)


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
        for n, error, e, fine in zip(run.index, run.err_unwrapped_lsb, run.e, run.fine):
            writer.writerow([int(n), f"{error:.9g}", int(e), int(fine)])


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
    parser.add_argument("--ref-hz", type=float, default=REF_HZ, help="reference frequency")
    parser.add_argument("--out", required=True, help="per-reference CSV to write")
    options = parser.parse_args(argv)

    try:
        # Run the time-domain loop
        progress(f"{options.refs} references from {options.start_error_lsb:g} LSB, "
                 f"preset {options.preset_code}, scale {options.scale}")
        run = simulate(options.f_code0_hz, options.gain_hz, options.preset_code, options.refs,
                       scale=options.scale, kp=options.kp, ki=options.ki, target=options.target,
                       start_error_lsb=options.start_error_lsb, ref_hz=options.ref_hz)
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

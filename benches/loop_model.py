#!/usr/bin/env python3
"""Loop model on the measured blocks"""
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(1, str(ROOT))

import dac_step  # noqa: E402
import drift_points  # noqa: E402
import ring_noise  # noqa: E402
import tuning_points  # noqa: E402
from simulation import REF_HZ, BenchError, environment, progress, run_main  # noqa: E402

from model import gain_study, linear, loop, plots, sampled  # noqa: E402
from model import noise as noise_model  # noqa: E402
from model.errors import ModelError  # noqa: E402
from model.registers import TDC_INTEGRAL, TDC_PROPORTIONAL  # noqa: E402

LOCK_WINDOW = 16
TARGET = 2
RATIO = 16
JITTER_SEED = 640
JITTER_REFS = 1 << 17
DRIFT_REFS = 40000
SUPPLY_RIPPLE_V = 0.02
SUPPLY_RIPPLE_HZ = 1e6
CALIBRATION_SPREAD = (0.8, 1.2)
MANUAL_SPREAD = (0.5, 0.7, 1.0, 1.4)
MANUAL_REFS = 160
MANUAL_STEP_LSB = 24
NOMINAL_GAIN_HZ = 320e3
SCALE_ONE = 64
LOCK_MODES = {"tdc": "lock_tdc_us", "count_only": "lock_bb_us", "bang_bang": "lock_bb_forced_us"}
LOOP_MODES = {"tdc": "tdc", "bang_bang": "bb"}

# A loop that is unstable where it runs in lock prints this peaking, so that its row fails with the reason in the log
UNSTABLE_PEAKING_DB = 99.0


def figure(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}" if isinstance(value, float) else f"{name} = {value}", flush=True)


# Calibration measures its gain over the 64 codes about its first correction, so the DAC's step is
# taken between those two codes and the table gets its ends, which calibration then reads as measured.
# The loop itself settles where the DCO crosses the target with a rising step and dithers across
# that one step, which can differ from the chord's mean step. The ring's frequency is smooth in the
# DAC's current, so near the lock code the DCO follows the DAC's DC current, scaled by the chord's
# gain per unit of current.
def window_codes(lock_code):
    return range(max(lock_code - LOCK_WINDOW, 0), min(lock_code + LOCK_WINDOW, 255) + 1)


def lock_step(step, currents, lock_code, target_hz):
    """Code, fraction included, at which the DCO crosses the target on a rising step, and that step in Hz"""
    hz_per_amp = step.gain_hz * (step.code_high - step.code_low) / (currents[step.code_high] - currents[step.code_low])
    if not hz_per_amp > 0:
        raise BenchError(f"the DAC's current does not rise over codes {step.code_low} to {step.code_high}")

    def frequency(code):
        return step.f_low_hz + hz_per_amp * (currents[code] - currents[step.code_low])

    # Every rising step that holds the target, the nearest to the lock code kept
    crossings = []
    codes = list(window_codes(lock_code))
    for code, above in zip(codes, codes[1:]):
        low, high = frequency(code), frequency(above)
        if low <= target_hz < high:
            crossings.append((code + (target_hz - low) / (high - low), high - low))
    if not crossings:
        raise BenchError(f"no rising step of the DAC holds {target_hz / 1e6:.3f} MHz within {LOCK_WINDOW} codes "
                         f"of code {lock_code}")
    return min(crossings, key=lambda crossing: abs(crossing[0] - lock_code))


def locked_loop(f_lock, lock_point, gain_hz, taps, gain_scale, mode):
    """The loop's constants at the lock point, with the reset gain registers of the mode"""
    return sampled.mode_lock_point(mode, f_lock - gain_hz * lock_point, gain_hz, gain_scale, target=TARGET,
                                   taps=taps, ref_hz=REF_HZ)


def suffix(factor):
    return "" if factor == 1 else f"_gain_{factor:g}".replace(".", "p")


def supply_jitter(lock, hz_per_volt):
    """Peak-to-peak jitter of the supply ripple, linearised where the loop cannot follow it"""
    try:
        return sampled.supply_jitter_pp_s(lock, hz_per_volt, SUPPLY_RIPPLE_V, SUPPLY_RIPPLE_HZ)
    except sampled.RippleRangeError as error:
        progress(f"supply ripple: {error}, so the figure is the linear one")
        return sampled.supply_jitter_linear_s(lock, hz_per_volt, SUPPLY_RIPPLE_V, SUPPLY_RIPPLE_HZ)


def main():
    env = environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    progress(f"corner {corner}, run folder {run_dir}")
    for folder in ("lock", "step", "drift", "noise"):
        (run_dir / folder).mkdir(exist_ok=True)

    # Band search and calibration on the measured DCO, points measured as the logic asks for them
    search = tuning_points.search(env, run_dir / "lock")
    band, lock_code = search.band, search.lock_code
    figure("band", band)
    figure("lock_code", lock_code)

    # The DAC's step over the calibration's chord with the ring running, its DC currents, the
    # supply and temperature points, and the ring's noise at the lock code, all side by side
    code_low, code_high = search.cal_codes
    codes = sorted({code_low, code_high, *window_codes(lock_code)})
    ring_pool = ThreadPoolExecutor(1)
    ring = ring_pool.submit(ring_noise.measure, env, run_dir / "noise", band, lock_code)
    with ThreadPoolExecutor(3) as pool:
        stepping = pool.submit(dac_step.measure, env, run_dir / "step", band, code_low, code_high)
        drifting = pool.submit(drift_points.measure, env, run_dir / "drift", band, lock_code)
        measuring = pool.submit(dac_step.dac_currents, env, run_dir / "step", codes)
        step = stepping.result()
        drift_hz, conditions, _ = drifting.result()
        currents, _ = measuring.result()
    search.table.add(band, code_low, step.f_low_hz)
    search.table.add(band, code_high, step.f_high_hz)
    f_lock = RATIO * REF_HZ
    lock_point, gain_hz = lock_step(step, currents, lock_code, f_lock)
    figure("chord_gain_khz_per_code", step.gain_hz / 1e3, 2)
    figure("gain_khz_per_code", gain_hz / 1e3, 2)
    figure("dac_time_constant_ns", dac_step.crossing_time(step, dac_step.TIME_CONSTANT_LEVEL) * 1e9, 2)
    figure("dac_settle_90_ns", dac_step.crossing_time(step, 0.9) * 1e9, 2)
    progress(f"lock point at code {lock_point:.2f} on a step of {gain_hz / 1e3:.2f} kHz, chord "
             f"{step.gain_hz / 1e3:.2f} kHz a code from codes {code_low} to {code_high}")
    taps = linear.dac_taps(step, REF_HZ)
    progress("DAC taps: " + ", ".join(f"{tap:.4f}" for tap in taps))

    # Lock time from reset in every mode, while the ring's noise is still being measured
    locks = tuning_points.lock_times(env, run_dir / "lock", search.table)
    noise = noise_model.phase_noise(ring.result())
    ring_pool.shutdown()

    # Free-running DCO at 1 MHz, and each block's share of the lines' noise there
    figure("dco_pn_1mhz_dbc", 10 * math.log10(float(sum(noise.at(1e6).values())) / 2), 1)
    figure("dco_corner_mhz", noise.corner_hz() / 1e6, 2)
    for name, share in noise.line_shares(1e6).items():
        figure(f"dco_line_share_{name}_pct", 100 * share, 1)
    for mode, name in LOCK_MODES.items():
        result = locks[mode]
        # A start that fails prints a lock time far over the limit, so that its row fails with the
        # reason in the log
        if result.failed:
            progress(f"{mode}: no lock ({result.failed})")
            figure(name, 1000.0)
        else:
            progress(f"{mode}: lock after {result.lock_us:.2f} us in band {result.band} at code {result.fine}, "
                     f"gain scale {result.gain_scale}, {result.ppm:+.1f} ppm")
            figure(name, result.lock_us, 2)

    # Acquisition bandwidth and peaking at the gain scale calibration set
    tdc = locks["tdc"]
    if tdc.failed:
        raise BenchError(f"no TDC lock, so no calibrated gain scale: {tdc.failed}")
    figure("gain_scale", tdc.gain_scale)
    bw_hz, peaking_db = linear.loop_figures(gain_hz, tdc.gain_scale, TDC_PROPORTIONAL, TDC_INTEGRAL, REF_HZ, taps)
    figure("bw_mhz", bw_hz / 1e6)
    figure("peaking_db", peaking_db, 2)

    # The same loop with the DCO's gain off by the calibration's allowance
    for factor in CALIBRATION_SPREAD:
        spread_bw, spread_peaking = linear.loop_figures(factor * gain_hz, tdc.gain_scale, TDC_PROPORTIONAL,
                                                        TDC_INTEGRAL, REF_HZ, taps)
        figure(f"bw_mhz{suffix(factor)}", spread_bw / 1e6)
        figure(f"peaking_db{suffix(factor)}", spread_peaking, 2)

    # The loop in lock in both modes, linearised at the detector's gain where it runs
    tdc_lock = locked_loop(f_lock, lock_point, gain_hz, taps, tdc.gain_scale, "tdc")
    gain_study.write_inputs(run_dir / gain_study.INPUTS_FILE, corner, tdc_lock, noise, tdc.gain_scale)
    for mode, short in LOOP_MODES.items():
        lock = locked_loop(f_lock, lock_point, gain_hz, taps, tdc.gain_scale, mode)
        progress(f"{mode}: in-lock gains {lock.kp_lock}/8 and {lock.ki_lock}/8 of the acquisition unit")
        for factor in (1.0, *CALIBRATION_SPREAD):
            try:
                detector_gain, lock_bw_hz, lock_peaking_db = sampled.lock_figures(mode, lock, noise, factor)
            except ModelError as error:
                progress(f"{mode} in lock at {factor:g} times the gain: {error}")
                figure(f"peaking_lock_{short}_db{suffix(factor)}", UNSTABLE_PEAKING_DB, 2)
                continue
            progress(f"{mode} in lock at {factor:g} times the gain: detector {detector_gain:.2f} per LSB, "
                     f"{lock_bw_hz / 1e6:.3f} MHz, {lock_peaking_db:.2f} dB")
            if factor == 1:
                figure(f"detector_gain_lock_{short}", detector_gain, 2)
            figure(f"bw_lock_{short}_mhz{suffix(factor)}", lock_bw_hz / 1e6)
            figure(f"peaking_lock_{short}_db{suffix(factor)}", lock_peaking_db, 2)

    # Manual mode at the scale the loop bench writes, with the DCO's true gain away from the measured one
    manual_scale = max(1, min(255, round(SCALE_ONE * NOMINAL_GAIN_HZ / gain_hz)))
    for factor in MANUAL_SPREAD:
        gain = factor * gain_hz
        run = loop.simulate(f_lock - gain * lock_point, gain, round(lock_point), MANUAL_REFS, scale=manual_scale,
                            start_error_lsb=MANUAL_STEP_LSB)
        settled = loop.settle_refs(run.err_unwrapped_lsb[-loop.FREQUENCY_WINDOW:]) == 0
        ppm = loop.frequency_error_ppm(run.err_unwrapped_lsb)
        progress(f"manual mode at {factor:g} times the measured gain: {ppm:+.1f} ppm over the last "
                 f"{loop.FREQUENCY_WINDOW} references, {'settled' if settled else 'not settled'}")
        figure(f"manual_locked_gain_{factor:g}".replace(".", "p"), int(settled and abs(ppm) < 100))

    # Supply-induced jitter and the drift the locked loop follows
    supplies = {name: (setting[0], drift_hz[name]) for name, setting in conditions.items() if name.startswith("vdda")}
    nominal_v = float(env["SIGNOFF_VDD"])
    (far_v, far_hz), = [max(supplies.values(), key=lambda item: abs(item[0] - nominal_v))]
    f_code = drift_hz.pop("nominal")
    hz_per_volt = (far_hz - f_code) / (far_v - nominal_v)
    figure("supply_mhz_per_v", hz_per_volt / 1e6, 1)
    figure("sij_pp_ps", 1e12 * supply_jitter(tdc_lock, hz_per_volt), 1)
    for name, hz in drift_hz.items():
        shift_ppm = 1e6 * (hz / f_code - 1)
        held = sampled.drift_holds(tdc_lock, shift_ppm, DRIFT_REFS)
        progress(f"{name}: DCO moved {shift_ppm / 1e4:+.2f}% at code {lock_code}; "
                 f"code {held.code_min} to {held.code_max}, lock {'held' if held.locked else 'lost'}")
        figure(f"drift_{name.replace('.', 'p').replace('-', 'm')}_pct", shift_ppm / 1e4, 2)
        figure(f"drift_{name.replace('.', 'p').replace('-', 'm')}_held", int(held.locked))

    # Random jitter from the ring's noise through the loop in both modes, in lock
    runs = []
    for mode, short in LOOP_MODES.items():
        lock = locked_loop(f_lock, lock_point, gain_hz, taps, tdc.gain_scale, mode)
        result = sampled.jitter(mode, lock, noise, JITTER_SEED, JITTER_REFS)
        figure(f"rj_{short}_ps", result.rms_s * 1e12, 2)
        runs.append(result)
    plot = plots.phase_noise_plot(run_dir / f"phase_noise_{corner}.png", runs, noise,
                                  f"Output phase noise at {corner} by source, in-lock gains (model)")
    progress(f"phase noise plot in {plot}")


if __name__ == "__main__":
    try:
        run_main(main)
    except ModelError as error:
        progress(f"error: {error}")
        sys.exit(1)

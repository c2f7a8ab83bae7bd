#!/usr/bin/env python3
"""Gain calibration and the acquisition loop"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(1, str(ROOT))

import dac_step  # noqa: E402
import dco_point  # noqa: E402
import loop_model  # noqa: E402
import tuning_points  # noqa: E402
from loop_model import CALIBRATION_SPREAD, NOMINAL_GAIN_HZ, RATIO, SCALE_ONE, figure, lock_step, suffix  # noqa: E402
from simulation import REF_HZ, BenchError, environment, progress, run_main  # noqa: E402

from model import linear  # noqa: E402
from model.errors import ModelError  # noqa: E402
from model.registers import TDC_INTEGRAL, TDC_PROPORTIONAL  # noqa: E402

# Band search's points only choose the band and place calibration's chord, which the DAC step then
# measures, so they wait only as long as the loop bench's band ranking: at 10 ns after the ring's
# start vring's overshoot still reads 0.5 to 0.8% fast, a few codes of the first correction.
SEARCH_SETTLE_NS = dco_point.RANKING_SETTLE_NS

# The calibration run after the chord is measured must read the same two codes; the DAC's
# settling during band search can move its first correction by a code
CODE_SLACK = 2


def calibration_error_pct(gain_scale, chord_hz):
    """Calibration's scale against 64 times the nominal gain over the chord it measured, in percent"""
    if not chord_hz > 0 or not gain_scale > 0:
        raise BenchError(f"no calibration error from a scale of {gain_scale} on a chord of {chord_hz} Hz a code")
    return 100 * (gain_scale * chord_hz / (SCALE_ONE * NOMINAL_GAIN_HZ) - 1)


def lock_estimate(step, f_lock):
    """Code at which the chord reaches the lock frequency, kept inside the fine range"""
    return min(max(round(step.code_low + (f_lock - step.f_low_hz) / step.gain_hz), 0), 255)


def current_codes(step, lock_code):
    """The chord's ends and the codes about the lock code, where the DAC's currents are read"""
    return sorted({step.code_low, step.code_high, *loop_model.window_codes(lock_code)})


def main():
    env = environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    progress(f"corner {corner}, run folder {run_dir}")
    for folder in ("search", "step"):
        (run_dir / folder).mkdir(exist_ok=True)

    # Band search and a first calibration on the points the logic visits
    search = tuning_points.search(env, run_dir / "search", settle_ns=SEARCH_SETTLE_NS)
    band = search.band
    code_low, code_high = search.cal_codes
    figure("band", band)
    figure("cal_code_low", code_low)
    figure("search_gain_scale", search.gain_scale)

    # The chord calibration measures, stepped with the ring running
    step = dac_step.measure(env, run_dir / "step", band, code_low, code_high)
    f_lock = RATIO * REF_HZ
    figure("chord_gain_khz_per_code", step.gain_hz / 1e3, 2)
    figure("dac_time_constant_ns", dac_step.crossing_time(step, dac_step.TIME_CONSTANT_LEVEL) * 1e9, 2)

    # Calibrate again on the measured chord
    search.table.add(band, code_low, step.f_low_hz)
    search.table.add(band, code_high, step.f_high_hz)
    simulate = tuning_points.cocotb_runs(run_dir / "search", "calibrate", calibration_points=True)
    measure = tuning_points.ngspice_measure(env, run_dir / "search", "calibrate", SEARCH_SETTLE_NS)
    runs = tuning_points.converge(search.table, ["tdc"], simulate, measure)
    entry = runs.entries["tdc"]
    if entry.get("failed"):
        raise BenchError(f"the TDC cold start on the measured chord failed: {entry['failed']}")
    cal_codes = tuning_points.calibration_codes(entry)
    if abs(cal_codes[0] - code_low) > CODE_SLACK:
        raise BenchError(f"calibration moved from codes {code_low} to {code_high} to {cal_codes[0]} to "
                         f"{cal_codes[1]} once the chord was measured")
    scale = entry["gain_scale"]
    error_pct = calibration_error_pct(scale, step.gain_hz)
    figure("gain_scale", scale)
    figure("gain_scale_of_chord", SCALE_ONE * NOMINAL_GAIN_HZ / step.gain_hz, 2)
    figure("gain_cal_error_signed_pct", error_pct, 2)
    figure("gain_cal_error_pct", abs(error_pct), 2)
    progress(f"calibration at codes {cal_codes[0]} and {cal_codes[1]}: scale {scale} on a chord of "
             f"{step.gain_hz / 1e3:.2f} kHz a code, {error_pct:+.2f}%, lock at code {entry['fine']}")

    # The acquisition loop on the step it dithers across, at the calibrated scale
    # The search's points read a little fast, so the window is placed by the measured chord
    estimate = lock_estimate(step, f_lock)
    currents, _ = dac_step.dac_currents(env, run_dir / "step", current_codes(step, estimate))
    lock_point, gain_hz = lock_step(step, currents, estimate, f_lock)
    taps = linear.dac_taps(step, REF_HZ)
    figure("lock_point_code", lock_point, 2)
    figure("gain_khz_per_code", gain_hz / 1e3, 2)
    progress("DAC taps: " + ", ".join(f"{tap:.4f}" for tap in taps))
    for factor in (1.0, *CALIBRATION_SPREAD):
        bw_hz, peaking_db = linear.loop_figures(factor * gain_hz, scale, TDC_PROPORTIONAL, TDC_INTEGRAL, REF_HZ,
                                                taps)
        figure(f"bw_mhz{suffix(factor)}", bw_hz / 1e6)
        figure(f"peaking_db{suffix(factor)}", peaking_db, 2)


if __name__ == "__main__":
    try:
        run_main(main)
    except ModelError as error:
        progress(f"error: {error}")
        sys.exit(1)

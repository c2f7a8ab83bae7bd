#!/usr/bin/env python3
"""Closed-loop bench"""
import os
from pathlib import Path

from core_run import CORE_REFS, core_deck, full_run, judge_core
from dco_point import fit_dco
from loop_logs import measure_loop
from settle_run import model_comparison, sampling_offset_lsb, settle_deck
from simulation import REF_HZ, environment, progress, run_main, run_parallel

NOMINAL_GAIN_HZ = 320.0e3
SCALE_ONE = 64


def main():
    env = environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    progress(f"corner {corner}, run folder {run_dir}")

    # Fit the DCO at this corner
    fit = fit_dco(env, run_dir)
    scale = max(1, min(255, round(SCALE_ONE * NOMINAL_GAIN_HZ / fit["gain_hz"])))
    print(f"band = {fit['band']}")
    print(f"lock_code = {fit['lock_code']}")
    print(f"gain_khz_per_code = {fit['gain_hz'] / 1e3:.2f}")
    print(f"gain_scale = {scale}")
    print(f"fit_cpu_s = {fit['cpu_s']:.0f}")

    # Whole transistor settling run, kept out of sign-off for its run time
    if os.environ.get("LOOP_FULL"):
        full_run(env, run_dir, fit, scale)
        return

    # Settle from the phase step with the behavioural DCO, and run ten references on transistors
    settle_dir = run_dir / "settle"
    core_dir = run_dir / "core"
    settle_dir.mkdir(exist_ok=True)
    core_dir.mkdir(exist_ok=True)
    results = run_parallel(run_dir, {"settle": (settle_dir, settle_deck(env, settle_dir, fit, scale)),
                                     "core": (core_dir, core_deck(env, core_dir, fit, scale))})
    print(f"settle_cpu_s = {results['settle'][1]:.0f}")
    print(f"core_cpu_s = {results['core'][1]:.0f}")

    # Find the sampler's own sampling instant, where the loop's phase error lives
    measure_loop(settle_dir, "settle.dat", "ref_clock_errors.csv", dco_edges="dco_edges.log")
    offset, pinned, agreeing = sampling_offset_lsb(settle_dir, "ref_clock_errors.csv")
    delay_s = offset / (16 * 16 * REF_HZ)
    print(f"sampling_offset_lsb = {offset:.2f}")
    print(f"sampling_offset_ps = {delay_s * 1e12:.1f}")
    print(f"sampling_refs_pinned = {pinned}")
    print(f"sampling_refs_agreeing = {agreeing}")

    # Judge the settling run at that instant, and hold the model to it
    settle = measure_loop(settle_dir, "settle.dat", "settle_errors.csv", dco_edges="dco_edges.log",
                          ref_delay_s=delay_s)
    print(f"settle_locked = {settle['locked']:.0f}")
    print(f"settle_phase_err_max_lsb = {settle['phase_err_max_lsb']:.3f}")
    print(f"settle_freq_err_ppm = {settle['freq_err_ppm']:.1f}")
    model_comparison(settle_dir, fit, scale)
    agreement = measure_loop(settle_dir, "settle.dat", "settle_errors.csv", dco_edges="dco_edges.log",
                             model_csv="model_errors.csv", ref_delay_s=delay_s)
    print(f"model_err_pct = {agreement['model_err_pct']:.1f}")

    # Judge the transistor run
    measure_loop(core_dir, "core.dat", "core_errors.csv", window=CORE_REFS)
    core_ok = judge_core(core_dir, CORE_REFS)

    print(f"locked = {int(settle['locked'] == 1 and core_ok)}")


if __name__ == "__main__":
    run_main(main)

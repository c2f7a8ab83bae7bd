#!/usr/bin/env python3
"""Closed-loop bench"""
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from core_run import full_run, run_core
from dco_point import fit_dco
from settle_run import run_settle
from simulation import environment, progress, run_main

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
    with ThreadPoolExecutor(2) as pool:
        settle = pool.submit(run_settle, env, run_dir / "settle", fit, scale)
        core = pool.submit(run_core, env, run_dir / "core", fit, scale)
        settle_ok, core_ok = settle.result(), core.result()

    print(f"locked = {int(settle_ok and core_ok)}")

if __name__ == "__main__":
    run_main(main)

# Choice of the in-lock gains

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import registers, sampled
from .errors import ModelError
from .noise import PhaseNoise

CORNERS = ("tt", "ss_hot", "ff_cold")
FACTORS = (0.8, 1.0, 1.2)
PEAKING_LIMIT_DB = 1.5
INPUTS_FILE = "loop_inputs.json"
JITTER_SEED = 640
JITTER_REFS = 1 << 17
RUNS_PER_MODE = 10

# Random jitter rows at tt (specification), and the share of them every choice must keep
JITTER_LIMIT_S = {"tdc": 15e-12, "bang_bang": 25e-12}
JITTER_MARGIN = 0.9

# Candidates in eighths of the acquisition unit, up to the acquisition gains
CANDIDATES = {"tdc": (range(8, 49, 4), range(4, 49, 4)), "bang_bang": (range(8, 65, 4), range(4, 65, 4))}


def progress(message):
    print(f"gain_study: {message}", file=sys.stderr, flush=True)


def write_inputs(path, corner, lock, noise, gain_scale):
    """Write the lock point and the DCO's noise that the model bench measured at one corner"""
    record = {"corner": corner, "f_code0_hz": lock.f_code0_hz, "gain_hz": lock.gain_hz, "scale": gain_scale,
              "target": lock.target, "taps": [float(tap) for tap in lock.taps], "ref_hz": lock.ref_hz,
              "noise": {"f0_hz": noise.f0_hz, "f_hz": [float(value) for value in noise.f_hz],
                        "components": {name: [float(value) for value in values]
                                       for name, values in noise.components.items()},
                        "lines": list(noise.lines)}}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read_inputs(folder, corner):
    """Lock point and DCO noise that the model bench wrote at one corner"""
    path = Path(folder) / corner / INPUTS_FILE
    try:
        record = json.loads(path.read_text())
        noise = record["noise"]
        phase_noise = PhaseNoise(float(noise["f0_hz"]), np.array(noise["f_hz"], dtype=float),
                                 {name: np.array(values, dtype=float) for name, values in noise["components"].items()},
                                 tuple(noise["lines"]))
        point = dict(f_code0_hz=float(record["f_code0_hz"]), gain_hz=float(record["gain_hz"]),
                     scale=int(record["scale"]), target=int(record["target"]), taps=tuple(record["taps"]),
                     ref_hz=float(record["ref_hz"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: no lock point and noise from the model bench ({error})")
    if record.get("corner") != corner:
        raise ModelError(f"{path} holds corner {record.get('corner')!r}, not {corner}")
    sampled.checked_noise(phase_noise, point["ref_hz"])
    return point, phase_noise


def screen(mode, inputs, kp_lock, ki_lock):
    """Figures of each corner and gain factor, None where the loop is unstable in lock"""
    rows = {}
    for corner in CORNERS:
        point, noise = inputs[corner]
        lock = sampled.mode_lock_point(mode, **point)
        lock.kp_lock, lock.ki_lock = kp_lock, ki_lock
        for factor in FACTORS:
            try:
                rows[(corner, factor)] = sampled.lock_figures(mode, lock, noise, factor)
            except ModelError:
                rows[(corner, factor)] = None
    return rows


def worst_peaking(rows):
    return max(float("inf") if row is None else row[2] for row in rows.values())


def tt_jitter(mode, inputs, kp_lock, ki_lock):
    point, noise = inputs["tt"]
    lock = sampled.mode_lock_point(mode, **point)
    lock.kp_lock, lock.ki_lock = kp_lock, ki_lock
    return sampled.jitter(mode, lock, noise, JITTER_SEED, JITTER_REFS)


def study(mode, inputs):
    """Candidates ranked first by the jitter rows, then by the peaking in lock

    The random-jitter rows of the specification come first: only candidates
    whose time-domain jitter at tt stays within JITTER_MARGIN of the row are
    kept. Of those, the ones that peak at most 1.5 dB everywhere rank by
    their jitter, and where none does, all of them rank by their worst
    peaking. A mode with no candidate inside the margin ranks by jitter.
    """
    candidates = []
    proportional, integral = CANDIDATES[mode]
    for kp_lock in proportional:
        for ki_lock in integral:
            rows = screen(mode, inputs, kp_lock, ki_lock)
            candidates.append({"kp_lock": kp_lock, "ki_lock": ki_lock, "rows": rows, "worst": worst_peaking(rows)})
        passing = sum(entry["worst"] <= PEAKING_LIMIT_DB for entry in candidates)
        progress(f"{mode}: kp_lock {kp_lock} screened, {passing} candidates within {PEAKING_LIMIT_DB} dB")
    stable = [entry for entry in candidates if entry["worst"] < float("inf")]
    if not stable:
        raise ModelError(f"{mode}: every candidate is unstable somewhere in lock")

    # Time-domain jitter at tt for every stable candidate, with the linearised figure beside it
    ranked = []
    for entry in stable:
        point, noise = inputs["tt"]
        lock = sampled.mode_lock_point(mode, **point)
        lock.kp_lock, lock.ki_lock = entry["kp_lock"], entry["ki_lock"]
        try:
            gain, variance = sampled.operating_point(mode, lock, noise)
            entry["linear_s"] = sampled.cross_check(lock, noise, gain, variance)[2]["total"]
            entry["run_s"] = tt_jitter(mode, inputs, entry["kp_lock"], entry["ki_lock"]).rms_s
        except ModelError as error:
            progress(f"{mode}: {entry['kp_lock']}/{entry['ki_lock']} refused: {error}")
            continue
        ranked.append(entry)
    if not ranked:
        raise ModelError(f"{mode}: no candidate ran in lock at tt")

    chosen, within, met = choose(mode, ranked)
    peaking_count = len([entry for entry in candidates if entry["worst"] <= PEAKING_LIMIT_DB])
    return chosen[:RUNS_PER_MODE], peaking_count, within, met


def choose(mode, ranked):
    """Order candidates by the jitter row first, then by the peaking in lock

    Each entry holds its time-domain jitter at tt (run_s) and its worst
    peaking (worst). Returns the ordered list, the number within the jitter
    margin, and whether any of those also meets the peaking.
    """
    within = [entry for entry in ranked if entry["run_s"] <= JITTER_MARGIN * JITTER_LIMIT_S[mode]]
    met = [entry for entry in within if entry["worst"] <= PEAKING_LIMIT_DB]
    if met:
        chosen = sorted(met, key=lambda entry: entry["run_s"])
    elif within:
        chosen = sorted(within, key=lambda entry: entry["worst"])
    else:
        chosen = sorted(ranked, key=lambda entry: entry["run_s"])
    return chosen, len(within), bool(met)


def table(mode, ranked):
    header = ("| kp_lock | ki_lock | rj at tt, run (ps) | rj at tt, linearised (ps) | bw at tt (MHz) "
              "| worst peaking (dB) | detector gain at tt |")
    lines = [header, "|" + "---|" * 7]
    for entry in ranked:
        rows = entry["rows"]
        worst = entry["worst"]
        gain, bw_hz, _ = rows[("tt", 1.0)] or (math.nan, math.nan, math.nan)
        lines.append(f"| {entry['kp_lock']} | {entry['ki_lock']} | {entry['run_s'] * 1e12:.2f} | "
                     f"{entry['linear_s'] * 1e12:.2f} | {bw_hz / 1e6:.2f} | {worst:.2f} | {gain:.2f} |")
    return "\n".join(lines)


def corner_table(mode, entry):
    lines = ["| corner | 0.8 K | K | 1.2 K |", "|---|---|---|---|"]
    for corner in CORNERS:
        cells = []
        for factor in FACTORS:
            row = entry["rows"][(corner, factor)]
            if row is None:
                cells.append("unstable")
                continue
            gain, bw_hz, peaking = row
            cells.append(f"{bw_hz / 1e6:.2f} MHz, {peaking:.2f} dB, {gain:.2f}/LSB")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.gain_study",
                                     description="Choose the in-lock gains on the model bench's lock points and noise.")
    parser.add_argument("runs", help="the model bench's run folder, holding one folder per corner")
    parser.add_argument("--out", help="markdown file for the tables")
    parser.add_argument("--mode", choices=sampled.MODES, action="append",
                        help="study this mode alone (both unless given)")
    options = parser.parse_args(argv)
    try:
        inputs = {corner: read_inputs(options.runs, corner) for corner in CORNERS}
        text = []
        for mode in options.mode or sampled.MODES:
            kp, ki, kp_reset, ki_reset = registers.mode_gains(mode)
            progress(f"{mode}: acquisition gains {kp} and {ki}, in-lock reset values {kp_reset} and {ki_reset} eighths")
            ranked, count, within, met = study(mode, inputs)
            best = ranked[0]
            print(f"{mode}_proportional_lock = {best['kp_lock']}")
            print(f"{mode}_integral_lock = {best['ki_lock']}")
            limit = f"{JITTER_MARGIN:.0%} of the {JITTER_LIMIT_S[mode] * 1e12:g} ps row"
            if met:
                summary = (f"{count} candidates peak at most {PEAKING_LIMIT_DB} dB at every corner and gain factor. "
                           f"Of those whose time-domain jitter at tt is within {limit}, the {len(ranked)} of "
                           f"least jitter:")
            elif within:
                summary = (f"{count} candidates peak at most {PEAKING_LIMIT_DB} dB at every corner and gain factor, "
                           f"and none of them keeps the time-domain jitter at tt within {limit}. Of the {within} "
                           f"that do, the {len(ranked)} of least worst peaking:")
            else:
                summary = (f"No candidate keeps the time-domain jitter at tt within {limit}. "
                           f"The {len(ranked)} of least jitter:")
            text += [f"### {mode}", "", summary, "",
                     table(mode, ranked), "",
                     f"Chosen {best['kp_lock']}/{best['ki_lock']}, in lock at each corner "
                     f"(bandwidth, peaking, detector gain):", "", corner_table(mode, best), ""]
        if options.out:
            Path(options.out).write_text("\n".join(text))
            progress(f"tables in {options.out}")
        else:
            print("\n".join(text))
    except ModelError as error:
        print(f"gain_study: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Supply and temperature points of the DCO"""
import os
from pathlib import Path

from dco_point import (MEASURED_PERIODS, RANKING_SETTLE_NS, TRAN_STEP, dco_lines, read_waveform, rise_loop, rise_times,
                       run_limit_ns, sweep_frequencies)
from simulation import BenchError, figures, half_supply, header, progress, run_ngspice

SUPPLY_LOW = 1.71
SUPPLY_HIGH = 1.89
TEMPERATURE_SPAN = 40.0
NOMINAL_VDDA = "vdda vdda 0 {vdd}"
DECK = "drift_points"

# The specified 40 degC span at each corner: 7 to 47 at tt, 85 to 125 at ss_hot, -20 to 20 at ff_cold
TEMPERATURE_ENDS = {"tt": (7.0, 47.0), "ss_hot": (85.0, 125.0), "ff_cold": (-20.0, 20.0)}


def conditions(env):
    """Supply and temperature of the corner's own point and of each point that differs from it"""
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"]
    if not os.environ.get("SIGNOFF_TEMP"):
        raise BenchError("SIGNOFF_TEMP unset, so the corner's temperature is unknown")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    if corner not in TEMPERATURE_ENDS:
        raise BenchError(f"no temperature span for corner {corner}")
    # The corner's own point comes from the same deck, so that the shifts carry no settling or
    # interpolation error of another measurement
    points = {"nominal": (vdd, temperature)}
    for supply in (SUPPLY_LOW, SUPPLY_HIGH):
        if abs(supply - vdd) > 1e-6:
            points[f"vdda_{supply:.2f}"] = (supply, temperature)
    for end in TEMPERATURE_ENDS[corner]:
        if abs(end - temperature) > 1e-6:
            points[f"temp_{end:g}"] = (vdd, end)
    return points


def file_name(name):
    return f"drift_{name.replace('.', 'p').replace('-', 'm')}"


def point_control(index, name, supply, temperature):
    """A fresh transient from the ring's start at one supply and temperature, as dco_point runs one point

    Every tran command starts a new run from its own operating point, so each
    point settles from the start exactly as a deck of its own would.
    """
    limit_ns = run_limit_ns(RANKING_SETTLE_NS, 1)
    end = f"{limit_ns * 0.999:.3f}e-9"
    lines = ["delete all", f"alter vdda dc={supply}", f"option temp={temperature:g}",
             f"stop when time > {RANKING_SETTLE_NS}n", f"tran {TRAN_STEP} {limit_ns:.0f}n"]
    lines += [*rise_loop(1, end), f"let first{index} = time[length(time) - 1]",
              *rise_loop(MEASURED_PERIODS, end), f"let last{index} = time[length(time) - 1]", f"let rises{index} = rises",
              f"print first{index} last{index} rises{index}", f"wrdata {file_name(name)}.dat v(phase0)"]
    return lines


def drift_deck(env, band, code, points):
    """One deck that runs every point in turn, so the circuit is expanded once"""
    lines = [f"DCO supply and temperature points, band {band}, code {code}",
             header(env, ["ring_bias", "fine_dac", "dco_ring"]), *dco_lines(band, code)]
    if NOMINAL_VDDA not in "\n".join(lines):
        raise BenchError("the deck has no vdda source to move")
    lines += [".save v(phase0)", ".control", "set num_threads=1", "set wr_singlescale"]
    for index, (name, (supply, temperature)) in enumerate(points.items()):
        lines += point_control(index, name, supply, temperature)
    lines += [".endc", ".end"]
    return "\n".join(lines)


def measure(env, run_dir, band, code):
    """Frequency at (band, code) under each condition of conditions(), the conditions and the CPU seconds

    The points run one after another in one deck.
    """
    points = conditions(env)
    run_dir = Path(run_dir)
    for name in points:
        (run_dir / f"{file_name(name)}.dat").unlink(missing_ok=True)
    log, cpu = run_ngspice(run_dir, DECK, drift_deck(env, band, code, points))

    # Read each point's marks and waveform
    values = figures(log)
    measured = {}
    for index, name in enumerate(points):
        keys = [f"first{index}", f"last{index}", f"rises{index}"]
        missing = [key for key in keys if key not in values]
        if missing:
            raise BenchError(f"{DECK}: no {', '.join(missing)} in the log for {name}")
        times, waveform = read_waveform(run_dir / f"{file_name(name)}.dat")
        marks = [[0.0, *(values[key] for key in keys)]]
        measured[name], = sweep_frequencies(rise_times(times, waveform, half_supply()), marks, RANKING_SETTLE_NS)
        progress(f"{name}: band {band} code {code}: {measured[name] / 1e6:.2f} MHz, {times[-1] * 1e9:.1f} ns")
    progress(f"{DECK}: {cpu:.0f} CPU s for {len(points)} points")
    return measured, points, cpu

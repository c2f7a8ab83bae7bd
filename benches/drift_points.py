"""Supply and temperature points of the DCO"""
import os
from concurrent.futures import ThreadPoolExecutor

from dco_point import RANKING_SETTLE_NS, band_sweeps
from simulation import BenchError

SUPPLY_LOW = 1.71
SUPPLY_HIGH = 1.89
TEMPERATURE_SPAN = 40.0
NOMINAL_VDDA = "vdda vdda 0 {vdd}"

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


def measure(env, run_dir, band, code, at_once=None):
    """Frequency at (band, code) under each condition of conditions(), the conditions and the CPU seconds"""
    points = conditions(env)

    # Move vdda alone, or add a temperature after the corner's own
    def run(name, supply, temperature):
        def edit(_, deck):
            if NOMINAL_VDDA not in deck:
                raise BenchError(f"{name}: the deck has no vdda source to move")
            deck = deck.replace(NOMINAL_VDDA, f"vdda vdda 0 {supply}")
            return deck.replace("\n.tran ", f"\n.temp {temperature:g}\n.tran ", 1)

        sweep = f"drift_{name.replace('.', 'p').replace('-', 'm')}"
        measured, cpu = band_sweeps(env, run_dir, {sweep: (code, [band])}, RANKING_SETTLE_NS, edit)
        return measured[(band, code)], cpu

    # Run the conditions side by side, one deck each
    with ThreadPoolExecutor(min(len(points), at_once or len(points))) as pool:
        futures = {name: pool.submit(run, name, *setting) for name, setting in points.items()}
        results = {name: future.result() for name, future in futures.items()}
    return ({name: hz for name, (hz, _) in results.items()}, points,
            sum(cpu for _, cpu in results.values()))

#!/usr/bin/env python3
"""Fine DAC time constant"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulation  # noqa: E402

# Code pairs, each stepped up and back down in one run
PAIRS = [(0, 64), (255, 191), (128, 192)]
STAGES = 8
VRING = 1.49
FIRST_EDGE_NS = 10
SECOND_EDGE_NS = 70
END_NS = 130
# Read the level before an edge as the mean over this window, ending 0.5 ns before the edge
LEVEL_WINDOW_NS = 5

LEVEL = 1 - math.exp(-1)


def step_name(start, end):
    return f"{start}_to_{end}"


def driver_input(bit, start, end):
    """Input of the inverter that drives fine[bit]: high for a 0, and both edges for a changed bit"""
    high, low = "{vdd}", "0"
    first = low if start >> bit & 1 else high
    second = low if end >> bit & 1 else high
    if first == second:
        return f"vfine{bit}_in fine{bit}_in 0 {first}"
    points = [(0, first), (FIRST_EDGE_NS, first), (FIRST_EDGE_NS + 0.05, second),
              (SECOND_EDGE_NS, second), (SECOND_EDGE_NS + 0.05, first)]
    return f"vfine{bit}_in fine{bit}_in 0 pwl(" + " ".join(f"{t}n {v}" for t, v in points) + ")"


def changed_bits(start, end):
    return [bit for bit in range(8) if (start ^ end) >> bit & 1]


def dac_deck(env, start, end):
    name = step_name(start, end)
    lines = [f"Fine DAC steps between codes {start} and {end}", simulation.header(env, ["fine_dac"]),
             f"vring vring 0 {VRING}", f"vmid mid 0 {VRING / 2}",
             "xbias vdda vssa vdda nbias nref bias_gen",
             f"xdac vdda vssa vring nbias {simulation.bus('fine', 8)} bias_p bias_n fine_dac"]

    # Fine inputs through kit inverters
    for bit in range(8):
        lines += [driver_input(bit, start, end),
                  f"xfine{bit}_driver fine{bit}_in vssd vssd vddd vddd fine{bit} sky130_fd_sc_hd__inv_1"]

    # Ring's tuning gates, the first of each through a sense source
    for stage in range(1, STAGES + 1):
        drain_p = "sense_p" if stage == 1 else "mid"
        drain_n = "sense_n" if stage == 1 else "mid"
        lines += [f"xload_p{stage} {drain_p} bias_p vring vring sky130_fd_pr__pfet_01v8_lvt W=96 nf=12 L=0.5",
                  f"xload_n{stage} {drain_n} bias_n vssa vssa sky130_fd_pr__nfet_01v8 W=48 nf=6 L=0.5"]
    lines += ["vsense_p sense_p mid 0", "vsense_n mid sense_n 0"]

    saved = " ".join(f"v(fine{bit})" for bit in changed_bits(start, end))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save i(vsense_p) i(vsense_n) v(bias_p) v(nbias) {saved}",
              f"tran 10p {END_NS}n 0 50p",
              "let ip = i(vsense_p)", "let in = i(vsense_n)", "let bias_p = v(bias_p)", "let nbias = v(nbias)",
              f"wrdata {name}.dat ip in bias_p nbias {saved}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_table(path):
    """Columns of a wrdata file written with vector names, by name"""
    try:
        rows = path.read_text().splitlines()
    except OSError as error:
        raise simulation.BenchError(f"no waveform: {error}")
    if not rows:
        raise simulation.BenchError(f"{path.name} is empty")
    names = rows[0].split()
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], 2):
        fields = row.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise simulation.BenchError(f"{path.name} line {number} does not parse: {row!r}")
        if len(values) != len(names):
            raise simulation.BenchError(f"{path.name} line {number} has {len(values)} of {len(names)} columns")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns.get("time", [])
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise simulation.BenchError(f"{path.name}: time does not run forward")
    return columns


def column(table, name):
    if name not in table:
        raise simulation.BenchError(f"the waveform has no {name}")
    return table[name]


def mean_before(times, values, edge_s):
    """Mean over the window that ends half a nanosecond before an edge"""
    start, stop = edge_s - (LEVEL_WINDOW_NS + 0.5) * 1e-9, edge_s - 0.5e-9
    window = [value for time, value in zip(times, values) if start <= time <= stop]
    if not window:
        raise simulation.BenchError(f"no points before the edge at {edge_s * 1e9:.1f} ns")
    return sum(window) / len(window)


def crossing(times, values, level, after_s, rising):
    """First time after after_s that values cross level in the given direction, interpolated"""
    for k in range(1, len(times)):
        if times[k] <= after_s:
            continue
        before, now = values[k - 1], values[k]
        crossed = before < level <= now if rising else before > level >= now
        if crossed:
            return times[k - 1] + (level - before) / (now - before) * (times[k] - times[k - 1])
    return None


def fine_edge(table, bits, after_s, rising, vdd):
    """Earliest time a changed fine input crosses half the supply"""
    times = column(table, "time")
    edges = [crossing(times, column(table, f"v(fine{bit})"), vdd / 2, after_s, rising) for bit in bits]
    if None in edges:
        raise simulation.BenchError(f"a fine input did not switch after {after_s * 1e9:.1f} ns")
    return min(edges)


def time_constant(times, values, edge_s, start_level, end_level):
    """Time from the edge to 63% of the change from start_level to end_level"""
    change = end_level - start_level
    if change == 0:
        raise simulation.BenchError(f"the step at {edge_s * 1e9:.1f} ns does not change the current")
    target = start_level + LEVEL * change
    reached = crossing(times, values, target, edge_s, change > 0)
    if reached is None:
        raise simulation.BenchError(f"the step at {edge_s * 1e9:.1f} ns never reaches 63%")
    return reached - edge_s


def pair_steps(table, start, end, vdd):
    """Both steps of one run, each as (name, time constant of the pfet copy, of the nfet copy)"""
    times = column(table, "time")
    bits = changed_bits(start, end)
    first_s, second_s, end_s = (FIRST_EDGE_NS * 1e-9, SECOND_EDGE_NS * 1e-9, END_NS * 1e-9)
    # fine[bit] follows its inverter, so it rises where its input falls
    rising = bool(end >> bits[0] & 1)
    steps = []
    for name, after_s, settle_s, up in ((step_name(start, end), first_s, second_s, rising),
                                        (step_name(end, start), second_s, end_s, not rising)):
        edge_s = fine_edge(table, bits, after_s, up, vdd)
        taus = []
        for signal in ("ip", "in"):
            values = column(table, signal)
            taus.append(time_constant(times, values, edge_s, mean_before(times, values, after_s),
                                      mean_before(times, values, settle_s)))
        steps.append((name, *taus))
    return steps


def main():
    env = simulation.environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    vdd = 2 * simulation.half_supply()
    simulation.progress(f"corner {env['SIGNOFF_CORNER']}, run folder {run_dir}")

    # Run the three code pairs side by side
    decks = {step_name(start, end): dac_deck(env, start, end) for start, end in PAIRS}
    results = simulation.run_parallel(run_dir, decks)

    # Read each step's time constant
    worst = 0.0
    for start, end in PAIRS:
        table = read_table(run_dir / f"{step_name(start, end)}.dat")
        for name, tau_p, tau_n in pair_steps(table, start, end, vdd):
            simulation.progress(f"step {name}: pfet copy {tau_p * 1e9:.2f} ns, nfet copy {tau_n * 1e9:.2f} ns")
            print(f"tau_ns_{name} = {max(tau_p, tau_n) * 1e9:.3f}")
            worst = max(worst, tau_p, tau_n)
        nbias = column(table, "nbias")
        simulation.progress(f"nbias moves {(max(nbias) - min(nbias)) * 1e3:.2f} mV over codes {start} and {end}")
        if start == 255:
            bias_p = mean_before(column(table, "time"), column(table, "bias_p"), FIRST_EDGE_NS * 1e-9)
            print(f"bias_p_255_v = {bias_p:.4f}")
    print(f"tau_ns = {worst * 1e9:.3f}")
    print(f"cpu_s = {sum(cpu for _, cpu in results.values()):.1f}")


if __name__ == "__main__":
    simulation.run_main(main)

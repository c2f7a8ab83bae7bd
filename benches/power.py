#!/usr/bin/env python3
"""Supply power of pll_core"""
import re
from pathlib import Path

from dco_point import RANKING_SETTLE_NS, TRAN_STEP, fit_dco
from simulation import (REF_HZ, ROOT, BenchError, core_instance, digital_driver, environment, header,
                        output_loads, parked_ring, ring_start_source, progress, reference_source, run_main, run_ngspice,
                        supply_nodesets)

CORE = ROOT / "spice" / "pll_core.spice"
SUPPLIES = ("vdda", "vddd")
GROUPS = {
    "regulator_bandgap": r"x(bandgap|regulator)",
    "ring_dac_bias": r"x(bias|fixed|dac|ring)",
    "buffers": r"xbuffer\d+",
    "dividers": r"x(div16|div2|div4|out320|out160|count3_buffer)",
    "sampler": r"xsampler",
    "watchdog_load": r"xwatchdog\d+",
}
# Groups that stand for the logic, printed but left out of the core's power
LOGIC_GROUPS = ("watchdog_load",)
RING_START_NS = 0.5
DIVIDER_RELEASE_NS = 1
REF_START_NS = 8
AVERAGE_REFS = 1
UNASSIGNED_TOLERANCE = 0.01
FREQUENCY_TOLERANCE = 0.01


def subcircuit(text, name):
    """Ports and element lines of one subcircuit, continuation lines joined"""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation line with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise BenchError(f"{len(starts)} definitions of subcircuit {name}")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return lines[start].split()[2:], lines[start + 1:end]
        if lines[end].lower().startswith(".subckt"):
            break
    raise BenchError(f"subcircuit {name} has no .ends of its own")


def group_of(instance):
    matches = [group for group, pattern in GROUPS.items() if re.fullmatch(pattern, instance, re.I)]
    if len(matches) != 1:
        raise BenchError(f"instance {instance} of pll_core falls in {len(matches)} power groups")
    return matches[0]


def split_core(text, name="pll_core", split_name="pll_core_split"):
    """pll_core with each instance's supply pins on a rail of its own group

    Returns the subcircuit's text, the rails as (supply, group, net) and the
    number of pll_core's own ports. Elements other than instances keep their
    nets, so wire capacitors stay on the nets they load, and anything left on
    pll_core's own supply pins is measured there as unassigned.
    """
    ports, body = subcircuit(text, name)
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise BenchError(f"{name} has no supply port {', '.join(missing)}")
    rails = []
    split_body = []
    for line in body:
        tokens = line.split()
        if not tokens[0].lower().startswith("x"):
            split_body.append(line)
            continue
        group = group_of(tokens[0])
        nodes = [token for token in tokens[1:] if "=" not in token]
        count = len(nodes) - 1
        renamed = []
        for position, token in enumerate(tokens):
            if 1 <= position <= count and token in SUPPLIES:
                net = f"{token}_{group}"
                if (token, group, net) not in rails:
                    rails.append((token, group, net))
                token = net
            renamed.append(token)
        split_body.append(" ".join(renamed))
    empty = [group for group in GROUPS if group not in {group for _, group, _ in rails}]
    if empty:
        raise BenchError(f"no instance of {name} on a supply in group {', '.join(empty)}")
    nets = [net for _, _, net in rails]
    lines = [f".subckt {split_name} {' '.join(ports + nets)}"] + split_body + [f".ends {split_name}"]
    return "\n".join(lines), rails, len(ports)


def split_instance(instance, rails, port_count, name="pll_core", split_name="pll_core_split"):
    tokens = instance.replace("\n+", " ").split()
    if tokens[-1] != name:
        raise BenchError(f"core instance does not end in {name}: {tokens[-1]}")
    if len(tokens) - 2 != port_count:
        raise BenchError(f"core instance has {len(tokens) - 2} nodes and {name} has {port_count} ports")
    return " ".join(tokens[:-1] + [net for _, _, net in rails] + [split_name])


def on_bench_supply(driver):
    # Move a test driver off vddd, whose source must carry the core's current alone
    moved = driver.replace(" vssd vssd vddd vddd ", " vssd vssd vlogic vlogic ")
    if moved.count("vlogic") != 2 * driver.count("sky130_fd_sc_hd__"):
        raise BenchError(f"driver not on vddd as expected: {driver}")
    return moved


def release_driver(node, at_ns):
    return on_bench_supply(f"v{node}_in {node}_in 0 pwl(0 {{vdd}} {at_ns}n {{vdd}} {at_ns + 0.1}n 0)\n"
                           f"x{node}_driver {node}_in vssd vssd vddd vddd {node} sky130_fd_sc_hd__inv_2")


def rail_source(net):
    return f"vrail_{net}"


def saved_vectors(rails):
    return (["v(ref)", "v(phase0)", "v(clk320)", "v(clk160)"] + [f"i({supply})" for supply in SUPPLIES]
            + [f"i({rail_source(net)})" for _, _, net in rails])


def stop_ns():
    return REF_START_NS + AVERAGE_REFS / REF_HZ * 1e9 + 1


def power_deck(env, fit, split_text, rails, port_count):
    blocks = sorted(path.stem for path in (ROOT / "spice").glob("*.spice") if path.stem != "pll_core")
    vectors = " ".join(saved_vectors(rails))
    lines = [f"pll_core power, band {fit['band']} code {fit['lock_code']}", header(env, blocks), split_text,
             "vlogic vlogic 0 {vdd}", reference_source(REF_START_NS),
             split_instance(core_instance(), rails, port_count), output_loads()]

    # Feed each group from a source of its own
    # A 0 V probe in series with the shared supply made every way to the
    # operating point fail, while a source to ground per rail converges as
    # pll_core itself does.
    lines += [f"{rail_source(net)} {net} 0 {{vdd}}" for _, _, net in rails]

    # Drive band, code and enables as the logic would
    for bit in range(4):
        lines.append(on_bench_supply(digital_driver(f"band{bit}", fit["band"] >> bit & 1)))
    for bit in range(8):
        lines.append(on_bench_supply(digital_driver(f"fine{bit}", fit["lock_code"] >> bit & 1)))
    lines += [on_bench_supply(digital_driver("bias_enable", True)),
              on_bench_supply(f"{ring_start_source(RING_START_NS)}\n"
                              "xring_start ring_start_in vssd vssd vddd vddd ring_start sky130_fd_sc_hd__inv_2"),
              parked_ring("xcore.", loose=()), supply_nodesets("xcore."),
              release_driver("divider_reset_n", DIVIDER_RELEASE_NS)]

    lines += [f".save {vectors}", f".tran {TRAN_STEP} {stop_ns():.3f}n",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata power.dat {vectors}", ".endc", ".end"]
    return "\n".join(lines)


def read_columns(path, names):
    """Columns of a wrdata file by vector name; a missing vector or a garbled row fails"""
    try:
        rows = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    if not rows:
        raise BenchError(f"{path} is empty")
    heading = rows[0].split()
    if not heading or heading[0] != "time":
        raise BenchError(f"{path} has no time column")
    missing = [name for name in names if name not in heading]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    columns = {name: [] for name in ["time"] + list(names)}
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != len(heading):
            raise BenchError(f"{path} line {number} has {len(fields)} fields, not {len(heading)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric: {row}")
        for name in columns:
            columns[name].append(values[heading.index(name)])
    if len(columns["time"]) < 2:
        raise BenchError(f"{path} holds fewer than two time points")
    return columns


def rising_crossings(time, values, level):
    crossings = []
    for k in range(1, len(time)):
        if values[k - 1] < level <= values[k]:
            share = (level - values[k - 1]) / (values[k] - values[k - 1])
            crossings.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return crossings


def interpolate(time, values, at):
    for k in range(1, len(time)):
        if time[k - 1] <= at <= time[k]:
            if time[k] == time[k - 1]:
                return values[k]
            return values[k - 1] + (values[k] - values[k - 1]) * (at - time[k - 1]) / (time[k] - time[k - 1])
    raise BenchError(f"{at * 1e9:.3f} ns lies outside the run")


def mean_between(time, values, start, stop):
    """Mean of a piecewise-linear waveform from start to stop"""
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    points = [(start, interpolate(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, interpolate(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def frequency(crossings, start, stop):
    inside = [t for t in crossings if start <= t <= stop]
    if len(inside) < 2:
        raise BenchError(f"{len(inside)} edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def measure(columns, rails, vdd):
    """Power of the whole core, of each supply and of each group over whole reference periods, in W"""
    time = columns["time"]
    edges = rising_crossings(time, columns["v(ref)"], vdd / 2)
    if len(edges) < AVERAGE_REFS + 1:
        raise BenchError(f"{len(edges)} reference edges in the run, {AVERAGE_REFS + 1} needed")
    start, stop = edges[0], edges[AVERAGE_REFS]

    # Every output must already run at the first reference edge
    outputs = {name: rising_crossings(time, columns[f"v({name})"], vdd / 2)
               for name in ("phase0", "clk320", "clk160")}
    for name, crossings in outputs.items():
        if not crossings or crossings[0] >= start:
            raise BenchError(f"{name} was not running at the reference edge at {start * 1e9:.3f} ns")

    # Sources deliver current out of their positive node, so power is -vdd times the mean
    pins = {supply: -vdd * mean_between(time, columns[f"i({supply})"], start, stop) for supply in SUPPLIES}
    supplies = dict(pins)
    groups = {}
    for supply, group, net in rails:
        watts = -vdd * mean_between(time, columns[f"i({rail_source(net)})"], start, stop)
        groups[group] = groups.get(group, 0.0) + watts
        if group not in LOGIC_GROUPS:
            supplies[supply] += watts
    total = sum(supplies.values())
    if not total > 0:
        raise BenchError(f"core draws no power: {total * 1e3:.3f} mW")

    # Frequencies over the same window
    frequencies = {name: frequency(crossings, start, stop) for name, crossings in outputs.items()}
    return {"start": start, "stop": stop, "total": total, "supplies": supplies, "groups": groups,
            "unassigned": sum(pins.values()), "f_dco": frequencies["phase0"],
            "f_clk320": frequencies["clk320"], "f_clk160": frequencies["clk160"]}


def judge(result):
    target = 16 * REF_HZ
    if abs(result["unassigned"]) > UNASSIGNED_TOLERANCE * result["total"]:
        raise BenchError(f"{result['unassigned'] * 1e3:.3f} mW of {result['total'] * 1e3:.3f} mW "
                         f"is drawn outside the block groups")
    if abs(result["f_dco"] / target - 1) > FREQUENCY_TOLERANCE:
        raise BenchError(f"DCO ran at {result['f_dco'] / 1e6:.2f} MHz, not within 1% of {target / 1e6:.0f} MHz")
    for name, ratio in (("f_clk320", 2), ("f_clk160", 4)):
        if abs(result[name] * ratio / result["f_dco"] - 1) > FREQUENCY_TOLERANCE:
            raise BenchError(f"{name[2:]} ran at {result[name] / 1e6:.2f} MHz, not the DCO over {ratio}")


def main():
    env = environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    progress(f"corner {env['SIGNOFF_CORNER']}, run folder {run_dir}")

    # Find band and lock code at this corner
    # The buffers and dividers draw in step with the DCO's frequency and the ring's current is
    # set by the DAC, so a fit a few tenths of a per cent off moves the power less than that.
    # The two codes therefore settle only as long as the band ranking's points (at tt, band 7
    # at code 128 read 0.07% above its settled frequency), and the run prints its own frequency.
    fit = fit_dco(env, run_dir, RANKING_SETTLE_NS)
    print(f"band = {fit['band']}")
    print(f"lock_code = {fit['lock_code']}")
    print(f"fit_cpu_s = {fit['cpu_s']:.0f}")

    # Run pll_core with every block group on its own rail
    split_text, rails, port_count = split_core(CORE.read_text())
    power_dir = run_dir / "power"
    power_dir.mkdir(exist_ok=True)
    _, cpu = run_ngspice(power_dir, "power", power_deck(env, fit, split_text, rails, port_count))
    print(f"power_cpu_s = {cpu:.0f}")

    # Average the supply currents over whole reference periods
    result = measure(read_columns(power_dir / "power.dat", saved_vectors(rails)), rails, vdd)
    progress(f"averaged from {result['start'] * 1e9:.3f} to {result['stop'] * 1e9:.3f} ns")
    print(f"f_dco_mhz = {result['f_dco'] / 1e6:.2f}")
    print(f"f_clk320_mhz = {result['f_clk320'] / 1e6:.2f}")
    print(f"f_clk160_mhz = {result['f_clk160'] / 1e6:.2f}")
    for supply, watts in result["supplies"].items():
        print(f"{supply}_mw = {watts * 1e3:.3f}")
    for group in GROUPS:
        print(f"{group}_mw = {result['groups'][group] * 1e3:.3f}")
    print(f"unassigned_mw = {result['unassigned'] * 1e3:.3f}")
    print(f"total_mw = {result['total'] * 1e3:.3f}")
    judge(result)


if __name__ == "__main__":
    run_main(main)

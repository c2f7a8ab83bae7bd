"""Ring phase noise measurements"""
import os
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.edges import edge_times  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from model.noise import GRID_POINTS, Line, RingNoise, periodic, phase_noise  # noqa: E402
from dco_point import dco_lines  # noqa: E402
from simulation import (BenchError, REF_HZ, ROOT, STD_CELLS, environment, header, progress, run_main,  # noqa: E402
                        run_parallel)

NODES = 16
SLOTS = 2 * NODES
TARGET_HZ = 16 * REF_HZ
STEPS_PER_CYCLE = 200
START_RELEASE_NS = 1.1

# Kicks
KICKS = 20
KICK_NODE = 0
KICK_CHARGE_C = 10e-15
KICK_RISE_S = 2e-12
KICK_FLAT_S = 8e-12
FIRST_KICK_NS = 4.0
FIRST_EDGE_NS = 2.5

# Kicks land half a period apart plus a slow march, so two interleaved sweeps
# cover the cycle even when the ring runs 1% off 640 MHz (largest gap 2.2/KICKS)
KICK_GAP_PERIODS = 1.5 + 0.85 / KICKS
MAX_PHASE_GAP = 3.0 / KICKS

# Edges this long after a kick are left out while the swing recovers
RECOVERY_PERIODS = 1.0

# Line steps through the sense sources, after the kicks, one line every BIAS_STEP_NS in this order
# Each step spans 3.2 periods at 640 MHz, so every slot keeps at least four periods after the steps
# for a ring several percent slow; at 3.5 ns a ring locked slightly slow left 125 of the 128 needed.
BIAS_STEP_V = 0.02
BIAS_STEP_NS = 5.0
MIN_BIAS_MOVE_V = 0.005

# Sense source of every line into the ring, and the node it splits off on the driving side
# vring's source sits between the regulator's output and everything on vring, so the DAC's and the
# mirror's diodes move with a step on it as they move with the regulator's noise.
SENSE = {"bias_p": ("vsense_p", "dac_p"), "bias_n": ("vsense_n", "dac_n"),
         "bias_pf": ("vsense_pf", "fixed_p"), "bias_nf": ("vsense_nf", "fixed_n"),
         "vring": ("vsense_ring", "regulated")}
LINES = tuple(SENSE)

# Frozen states, each giving all sixteen nodes, so two give 32 phases
STATES = 2
STATE_DELAY_PERIODS = 1.2

# Noise decks
HOLD_OHM = 1
NOISE_SWEEP = "dec 5 1k 100meg"
LINE_OUTPUT = "line_frequency"
RING_BLOCKS = ("xring", "xbuffer")
LINE_BLOCKS = {"xbandgap": "bandgap", "xregulator": "ring_regulator", "xbias": "bias_gen",
               "xfixed": "ring_bias", "xdac": "fine_dac"}
POPULATIONS = ("pfet", "nfet", "other")
FLICKER_SUFFIX = "1overf"
SUM_TOLERANCE = 1e-3

# Two kick sizes must give the same ISF rms within this share, and each sample within twice it of the peak
LINEARITY_CHARGES_C = (5e-15, 10e-15)
LINEARITY_TOLERANCE = 0.05


@dataclass
class KickPlan:
    times_s: np.ndarray
    charge_c: float
    step_times_s: dict
    stop_s: float

    @property
    def first_step_s(self):
        return min(self.step_times_s.values())


def kick_plan(charge_c=KICK_CHARGE_C, kicks=KICKS, period_s=1 / TARGET_HZ):
    spacing = KICK_GAP_PERIODS * period_s
    times = FIRST_KICK_NS * 1e-9 + spacing * np.arange(kicks)
    steps = {line: times[-1] + spacing + index * BIAS_STEP_NS * 1e-9 for index, line in enumerate(LINES)}
    return KickPlan(times, charge_c, steps, max(steps.values()) + BIAS_STEP_NS * 1e-9)


# Deck pieces

def kick_source(plan, node=KICK_NODE):
    """Bench current pulses into one ring node, each centred on its kick time"""
    current = plan.charge_c / (KICK_FLAT_S + KICK_RISE_S)
    half = KICK_FLAT_S / 2 + KICK_RISE_S
    points = ["0 0"]
    for time in plan.times_s:
        start = time - half
        points += [f"{start:.6e} 0", f"{start + KICK_RISE_S:.6e} {current:.6e}",
                   f"{time + half - KICK_RISE_S:.6e} {current:.6e}", f"{time + half:.6e} 0"]
    return f"ikick vssa ring{node} pwl({' '.join(points)})"


def step_source(name, plus, minus, at_s):
    return f"{name} {plus} {minus} pwl(0 0 {at_s:.6e} 0 {at_s + 100e-12:.6e} {BIAS_STEP_V})"


def kick_vectors():
    return [f"v(ring{k})" for k in range(NODES)] + [f"v({line})" for line in LINES]


def sensed_dco(band, code, sources, ring_start):
    """The DCO with every line split at its sense source"""
    return dco_lines(band, code, f"{SENSE['bias_p'][1]} {SENSE['bias_n'][1]}", sources, ring_start,
                     regulator_output=SENSE["vring"][1], fixed_outputs=f"{SENSE['bias_pf'][1]} {SENSE['bias_nf'][1]}")


def kick_deck(env, name, band, code, plan):
    step = 1 / TARGET_HZ / STEPS_PER_CYCLE
    saved = kick_vectors()
    lines = [f"Ring kicks and line steps, band {band}, code {code}",
             header(env, ["ring_bias", "fine_dac", "dco_ring"])]
    lines += sensed_dco(band, code,
                        [step_source(source, line, driver, plan.step_times_s[line])
                         for line, (source, driver) in SENSE.items()],
                        f"vring_start_in ring_start_in 0 pwl(0 {{vdd}} {START_RELEASE_NS - 0.1}n {{vdd}} "
                        f"{START_RELEASE_NS}n 0)")
    lines += [kick_source(plan),
              f".save {' '.join(saved)}",
              f".tran {step:.6e} {plan.stop_s:.6e} 0 {step:.6e}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "run", f"wrdata {name}.dat {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines)


# Edge times

@dataclass
class Edges:
    """Mid-supply crossings of the ring nodes, with each one's slot and cycle"""
    times_s: np.ndarray
    slots: np.ndarray
    cycles: np.ndarray
    period_s: float

    def before(self, stop_s):
        keep = self.times_s < stop_s
        return Edges(self.times_s[keep], self.slots[keep], self.cycles[keep], self.period_s)


def slot_of(node, rising):
    return 2 * node + (0 if rising else 1)


def slot_phase(slots):
    """Nominal phase of each slot after ring0's rise, since node k rises k/16 of a period later"""
    return (np.asarray(slots) // 2 / NODES + np.asarray(slots) % 2 / 2) % 1.0


def ring_edges(time, nodes, threshold, start_s=0.0):
    """Crossings of every node after start_s, numbered by cycle from ring0's first rise"""
    if len(nodes) != NODES:
        raise BenchError(f"{len(nodes)} ring nodes given, {NODES} expected")
    times, slots = [], []
    for node, values in enumerate(nodes):
        for rising in (True, False):
            try:
                crossings = edge_times(time, values, rising=rising, vdd=2 * threshold)
            except MeasureError as error:
                raise BenchError(f"ring{node}: {error}")
            crossings = crossings[crossings > start_s]
            times.append(crossings)
            slots.append(np.full(len(crossings), slot_of(node, rising)))
    rises = times[0]
    if len(rises) < 3:
        raise BenchError(f"ring0 rises {len(rises)} times after {start_s * 1e9:.2f} ns, too few to time the ring")
    period = float(np.median(np.diff(rises)))
    times, slots = np.concatenate(times), np.concatenate(slots)
    cycles = np.round((times - rises[0] - slot_phase(slots) * period) / period).astype(int)
    order = np.argsort(times, kind="stable")
    return Edges(times[order], slots[order], cycles[order], period)


def integral(time, values):
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])


def running_mean(time, values, window_s):
    """Mean of a waveform over window_s centred on each time, which removes the ring's own ripple"""
    total = integral(time, values)
    return lambda at: (np.interp(at + window_s / 2, time, total)
                       - np.interp(at - window_s / 2, time, total)) / window_s


def solve(columns, target, rows):
    """Least squares on the given rows, with columns that vanish there dropped"""
    kept = [(name, column) for name, column in columns if np.abs(column[rows]).max() > 0]
    design = np.column_stack([column for _, column in kept])
    scale = np.abs(design[rows]).max(axis=0)
    solution, _, rank, _ = np.linalg.lstsq(design[rows] / scale, target[rows], rcond=None)
    if rank < len(kept):
        raise BenchError(f"edge fit is degenerate (rank {rank} of {len(kept)} columns)")
    solution = solution / scale
    return dict(zip([name for name, _ in kept], solution)), design @ solution - target


def fit_edges(edges, rows, extra=()):
    """Fit every edge's phase in cycles as its slot's offset, f0 times its time, a cubic drift and extra columns

    Returns the coefficients by name, the residual of every edge in seconds
    and a function giving ring0's modelled phase at any time from the
    columns' values there.
    """
    times, slots = edges.times_s, edges.slots
    origin = times.min()
    span = max(times.max() - origin, edges.period_s)

    def base(at):
        position = (np.asarray(at) - origin) / span
        return [("f0", np.asarray(at) - origin)] + [(f"drift{power}", position ** power) for power in (2, 3)]

    columns = [(f"slot{slot}", (slots == slot).astype(float)) for slot in range(SLOTS)] + base(times)
    columns += [(name, function(times)) for name, function in extra]
    values, residual = solve(columns, edges.cycles + slot_phase(slots), rows)
    if "f0" not in values or not values["f0"] > 0:
        raise BenchError("the edge fit found no positive frequency")

    def ring0_phase(at):
        point = [("slot0", 1.0)] + base(at) + [(name, function(np.asarray(at))) for name, function in extra]
        return sum(values.get(name, 0.0) * value for name, value in point)

    return values, residual / values["f0"], ring0_phase


@dataclass
class KickFit:
    """Time shift of each kick and the ring0 phase at which it landed"""
    shifts_s: np.ndarray
    phases: np.ndarray
    f0_hz: float
    residual_s: float
    edges_used: int
    slot_spread_s: float


def fit_kicks(edges, kick_times, recovery_s, time=None, bias=()):
    """Time shift of each kick and its ring0 phase from one least-squares fit of every clean edge

    On top of fit_edges, each waveform in bias (a line, or the frequency
    deviation that all the lines give) moves the frequency through its
    integral, weighted as the fit finds, and the slots' spacing while the
    lines settle from the ring's start, and every kick adds a jump to the
    phase of every edge after it. Edges from just before a kick to recovery_s
    after it are left out.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    times, slots = edges.times_s, edges.slots
    if len(kick_times) == 0 or np.any(np.diff(kick_times) <= recovery_s):
        raise BenchError("kicks must be in order and further apart than the recovery time")
    guard = 0.02 * edges.period_s
    clean = np.ones(len(times), dtype=bool)
    for kick in kick_times:
        clean &= ~((times > kick - guard) & (times < kick + recovery_s))

    # Check for clean edges on both sides of every kick
    if (clean & (times < kick_times[0])).sum() < SLOTS // 2:
        raise BenchError("fewer than half a period of clean edges before the first kick")
    for index, kick in enumerate(kick_times):
        later = kick_times[index + 1] if index + 1 < len(kick_times) else np.inf
        count = (clean & (times > kick) & (times < later)).sum()
        if count < SLOTS // 2:
            raise BenchError(f"kick {index} at {kick * 1e9:.3f} ns has only {count} clean edges after it")

    # Add the bias lines and the kick jumps as columns
    extra = []
    for name, values in bias:
        settled = values - values[-1]
        extra.append((f"k_{name}", lambda at, total=integral(time, settled): np.interp(at, time, total)))
        level = running_mean(time, settled, edges.period_s)
        for slot in range(1, SLOTS):
            extra.append((f"{name}_slot{slot}",
                          lambda at, slot=slot, level=level: (slots == slot) * level(at) if np.ndim(at) else 0.0))
    for index, kick in enumerate(kick_times):
        extra.append((f"kick{index}", lambda at, kick=kick: (np.asarray(at) > kick).astype(float)))
    values, residual, ring0_phase = fit_edges(edges, clean, extra)
    f0 = values["f0"]
    shifts = -np.array([values.get(f"kick{index}", 0.0) for index in range(len(kick_times))]) / f0

    # Find ring0's phase at each kick, before its own jump
    phases = np.array([ring0_phase(kick) % 1.0 for kick in kick_times])

    # Measure how far the rising slots stray from even spacing, a check on the ring's symmetry
    rising = [values.get(f"slot{2 * node}", 0.0) for node in range(NODES)]
    return KickFit(shifts, phases, float(f0), float(np.sqrt(np.mean(residual[clean] ** 2))), int(clean.sum()),
                   float(np.ptp(rising) / f0))


def fit_bias_steps(edges, time, levels, start_s, lines=LINES):
    """Sensitivity of the ring's frequency to every line in Hz/V from every period after start_s

    Each period between two crossings of one slot gives a frequency, regressed
    on the mean of each line over that period, since the ring follows its
    lines within a stage delay while their drivers settle far more slowly.
    Returns the sensitivities by line and the rms scatter of the periods.
    """
    missing = [line for line in lines if line not in levels]
    if missing:
        raise BenchError(f"no waveform of {', '.join(missing)} for the sensitivities")
    totals = {name: integral(time, levels[name]) for name in lines}
    frequency, means = [], {name: [] for name in totals}
    for slot in range(SLOTS):
        crossings = edges.times_s[(edges.slots == slot) & (edges.times_s > start_s)]
        for first, second in zip(crossings[:-1], crossings[1:]):
            frequency.append(1 / (second - first))
            for name, total in totals.items():
                means[name].append((np.interp(second, time, total) - np.interp(first, time, total)) / (second - first))
    if len(frequency) < 4 * SLOTS:
        raise BenchError(f"{len(frequency)} periods after the line steps, too few for the sensitivities")
    frequency = np.array(frequency)
    moves = {name: np.ptp(values) for name, values in means.items()}
    if min(moves.values()) < MIN_BIAS_MOVE_V:
        raise BenchError(f"lines moved {moves} V after the steps, under {MIN_BIAS_MOVE_V} V")
    columns = [("f", np.ones(len(frequency)))]
    columns += [(name, np.array(values) - np.mean(values)) for name, values in means.items()]
    values, residual = solve(columns, frequency, np.ones(len(frequency), dtype=bool))
    return {name: values[name] for name in lines}, float(np.sqrt(np.mean(residual ** 2)))


def frozen_states(time, nodes, edges, first_s, count):
    """Node voltages at count instants spread over a sixteenth of a period, and ring0's phase at each"""
    rises = edges.times_s[edges.slots == 0]
    states, phases = [], []
    for index in range(count):
        at = first_s + index * edges.period_s / (NODES * count)
        before, after = rises[rises <= at], rises[rises > at]
        if len(before) == 0 or len(after) == 0:
            raise BenchError(f"no ring0 rise on both sides of the frozen state at {at * 1e9:.3f} ns")
        phases.append((at - before[-1]) / (after[0] - before[-1]))
        states.append([float(np.interp(at, time, values)) for values in nodes])
    return states, np.array(phases)


# Noise decks

def noise_header(env):
    """Models, cells and supplies without KLU, which breaks .noise"""
    cells = STD_CELLS.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", f".include {cells}"]
    lines += [f".include {ROOT / 'spice' / (block + '.spice')}" for block in ("ring_bias", "fine_dac", "dco_ring")]
    lines += [".options reltol=1e-3",
              "vdda vdda 0 {vdd}", "vssa vssa 0 0", "vddd vddd 0 {vdd}", "vssd vssd 0 0"]
    return "\n".join(lines)


def line_source(sensitivities):
    """Noiseless output equal to the ring's frequency deviation in Hz, the sum of K v(line) over every line"""
    missing = [line for line in LINES if line not in sensitivities]
    if missing:
        raise BenchError(f"no sensitivity to {', '.join(missing)}")
    terms = " + ".join(f"({sensitivities[line]:.6e})*v({line})" for line in LINES)
    return f"b{LINE_OUTPUT} {LINE_OUTPUT} 0 v={{{terms}}}"


def noise_deck(env, band, code, volts, state, sensitivities=None):
    """Short-circuit noise into every ring node at one frozen state, and the lines' noise if given sensitivities

    Every node is held through a noiseless resistor at its voltage in the
    state, so the noise at a node is its short-circuit noise current times
    that resistance. Returns the deck and the raw file of each analysis.
    """
    lines = [f"Ring noise at frozen state {state}, band {band}, code {code}", noise_header(env)]
    lines += sensed_dco(band, code, [f"{source} {line} {driver} 0" for line, (source, driver) in SENSE.items()],
                        "vring_start_in ring_start_in 0 0")
    if sensitivities is not None:
        lines.append(line_source(sensitivities))
    for node, value in enumerate(volts):
        source = f"vhold{node} hold{node} 0 dc {value:.6f}" + (" ac 1" if node == 0 else "")
        lines += [source, f"rhold{node} ring{node} hold{node} {HOLD_OHM} noisy=0"]
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    outputs = []

    # Each analysis adds a density plot and an integrated one, which are dropped once the density is
    # written, because kept plots with every device's contribution grew one deck past 6.6 GB at ss_hot
    # and it was killed for memory. A new analysis then names its density plot noise1 again.
    def analysis(output, raw):
        lines.extend([f"noise {output} vhold0 {NOISE_SWEEP} 1", "setplot noise1", f"write {raw}", "destroy all"])
        outputs.append(raw)

    for node in range(NODES):
        analysis(f"v(ring{node})", f"state{state}_ring{node}.raw")
    if sensitivities is not None:
        for output in (LINE_OUTPUT, *LINES):
            analysis(f"v({output})", f"{output}.raw")
    lines += [".endc", ".end"]
    return "\n".join(lines), outputs


def noise_decks(env, band, code, states, sensitivities):
    """One deck for each frozen state, run side by side; the first also takes the lines' noise

    Each noise analysis solves its operating point again, so a deck of its
    own for each state costs only one more netlist setup and halves the wall
    time of the noise run.
    """
    return {f"noise_b{band}_c{code}_state{state}":
            noise_deck(env, band, code, volts, state, sensitivities if state == 0 else None)
            for state, volts in enumerate(states)}


def read_raw(path):
    """Frequency and every vector of a binary ngspice raw file of real noise densities"""
    name = Path(path).name
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise BenchError(f"no noise output: {error}")
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{name}: no binary section")
    lines = data[:marker].decode("ascii", "replace").splitlines()
    if "Variables:" not in lines:
        raise BenchError(f"{name}: no variable list")
    start = lines.index("Variables:")
    fields = {key.strip(): value.strip() for key, _, value in (line.partition(":") for line in lines[:start])}
    names = []
    for line in lines[start + 1:]:
        parts = line.split()
        if len(parts) < 2 or parts[0] != str(len(names)):
            raise BenchError(f"{name}: garbled variable line {line!r}")
        names.append(parts[1])
    try:
        points, count = int(fields["No. Points"]), int(fields["No. Variables"])
    except (KeyError, ValueError):
        raise BenchError(f"{name}: no point or variable count")
    if fields.get("Flags") != "real" or count != len(names):
        raise BenchError(f"{name}: {len(names)} variables listed against {count}, flags {fields.get('Flags')}")

    # Check the size before reading the values
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * points * count or points < 2:
        raise BenchError(f"{name}: {len(body)} bytes for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.isfinite(values).all():
        raise BenchError(f"{name}: a value is not finite")
    if names[0] != "frequency" or np.any(np.diff(values[:, 0]) <= 0):
        raise BenchError(f"{name}: no rising frequency column")
    return values[:, 0], {vector: values[:, index] for index, vector in enumerate(names) if index}


def device_noise(name, vectors):
    """Squared density of every noisy device and of its flicker, by device, checked against the total"""
    if "onoise_spectrum" not in vectors:
        raise BenchError(f"{name}: no onoise_spectrum")
    devices = {}
    for vector in vectors:
        if vector.endswith(FLICKER_SUFFIX) and vector[-len(FLICKER_SUFFIX) - 1] in "._":
            device = vector[:-len(FLICKER_SUFFIX) - 1]
            if device not in vectors:
                raise BenchError(f"{name}: flicker of {device} without its total")
            devices[device] = (vectors[device] ** 2, vectors[vector] ** 2)
    if not devices:
        raise BenchError(f"{name}: no device contributions (was the summary given to noise?)")
    total = vectors["onoise_spectrum"] ** 2
    summed = sum(power for power, _ in devices.values())
    if np.max(np.abs(summed / total - 1)) > SUM_TOLERANCE:
        raise BenchError(f"{name}: device contributions add to {np.max(summed / total):.4f} of the total")
    return devices


def block_of(device):
    """Top instance of a noise vector such as onoise.m.xring.xstage0... or onoise_r.xbias.xr1..."""
    parts = device[len("onoise") + 1:].split(".")
    if len(parts) < 2:
        raise BenchError(f"cannot place noise source {device}")
    return parts[1]


def group_of(device):
    block = block_of(device)
    if block.startswith(RING_BLOCKS):
        return "ring"
    if block in LINE_BLOCKS:
        return "lines"
    return "bench"


def node_noise(name, vectors):
    """Short-circuit current density into a held node from the ring's own devices, white and by flicker population"""
    devices = device_noise(name, vectors)
    white = 0.0
    flicker = {population: 0.0 for population in POPULATIONS}
    shares = {"ring": 0.0, "lines": 0.0, "bench": 0.0}
    for device, (power, flicker_power) in devices.items():
        group = group_of(device)
        shares[group] = shares[group] + power
        if group != "ring":
            continue
        white = white + power - flicker_power
        population = next((kind for kind in POPULATIONS[:-1] if kind in device), POPULATIONS[-1])
        flicker[population] = flicker[population] + flicker_power
    scale = HOLD_OHM ** -2
    return (white * scale, {key: value * scale for key, value in flicker.items()},
            {key: value / sum(shares.values()) for key, value in shares.items()})


def block_noise(name, vectors):
    """Squared density of an output from each supply and bias block, all and flicker alone, and each group's share

    Devices are independent, so the blocks' parts add in power. On the
    combined output every line enters through its own sensitivity, which
    keeps the correlation between lines that one device drives. Every block
    must give some noise.
    """
    blocks = {block: [0.0, 0.0] for block in LINE_BLOCKS}
    totals = {"ring": 0.0, "lines": 0.0, "bench": 0.0}
    for device, (power, flicker_power) in device_noise(name, vectors).items():
        group = group_of(device)
        totals[group] = totals[group] + power
        if group == "lines":
            blocks[block_of(device)][0] += power
            blocks[block_of(device)][1] += flicker_power
    silent = [block for block, (power, _) in blocks.items() if np.max(power) <= 0]
    if silent:
        raise BenchError(f"{name}: no noise from {', '.join(silent)}")
    shares = {key: value / sum(totals.values()) for key, value in totals.items()}
    return {block: (power, flicker_power) for block, (power, flicker_power) in blocks.items()}, shares


def block_lines(f_hz, blocks):
    """One line of unit sensitivity for each block, its density already in Hz²/Hz, named by the block's cell"""
    key = ("frequency", "frequency")
    return {LINE_BLOCKS[block]: Line(f_hz, {"frequency": 1.0}, {key: power}, {key: flicker_power})
            for block, (power, flicker_power) in blocks.items()}


# Measurement

def own_cpu_s():
    return clock.process_time()


def run_kicks(env, run_dir, band, code, charges_c=(KICK_CHARGE_C,)):
    """Kick transients, one for each charge, with their edge fits and frozen states, and each one's CPU seconds"""
    runs = {f"kicks_b{band}_c{code}_q{charge * 1e15:g}f": kick_plan(charge) for charge in charges_c}
    for name in runs:
        (run_dir / f"{name}.dat").unlink(missing_ok=True)
    results = run_parallel(run_dir, {name: kick_deck(env, name, band, code, plan) for name, plan in runs.items()})
    analysed = []
    for name, plan in runs.items():
        cpu = results[name][1]
        progress(f"{name}: {cpu:.0f} CPU s, {plan.stop_s * 1e9:.1f} ns")
        analysed.append({**analyse_kicks(env, run_dir / f"{name}.dat", plan), "cpu_s": cpu})
    return analysed


def kick_linearity(env, run_dir, band, code, charges_c=LINEARITY_CHARGES_C):
    """ISF from two kick sizes in one go, which must agree if the kicks are small enough to be linear

    The two runs land each kick at slightly different phases, since the
    earlier kicks moved the ring by different amounts, so on the steep sides
    of the ISF single samples differ more than the ISF does. The rms over the
    cycle is compared as well.
    """
    run_dir = Path(run_dir)
    runs = run_kicks(env, run_dir, band, code, charges_c)
    grid = (np.arange(GRID_POINTS) + 0.5) / GRID_POINTS
    isf = [run["kicks"].shifts_s / run["plan"].charge_c for run in runs]
    rms = [np.sqrt(np.mean(periodic(run["kicks"].phases, values, grid) ** 2)) for run, values in zip(runs, isf)]
    peak = np.max(np.abs(isf[1]))
    worst = np.max(np.abs(isf[0] - isf[1])) / peak
    for phase, first, second in sorted(zip(runs[1]["kicks"].phases, *isf)):
        progress(f"phase {phase:.3f}: {first:8.1f} s/C at {charges_c[0] * 1e15:g} fC, "
                 f"{second:8.1f} s/C at {charges_c[1] * 1e15:g} fC")
    progress(f"ISF rms over the cycle {rms[0]:.1f} and {rms[1]:.1f} s/C, samples differ by at most "
             f"{worst * 100:.1f}% of the peak ({peak:.0f} s/C)")
    if abs(rms[0] / rms[1] - 1) > LINEARITY_TOLERANCE or worst > 2 * LINEARITY_TOLERANCE:
        raise BenchError("the kicks are not small enough to be linear")
    return rms, worst


def analyse_kicks(env, path, plan):
    """Kick shifts, sensitivities and frozen states from the kick transient's waveforms"""
    name = Path(path).stem
    saved = kick_vectors()
    try:
        time, columns = read_wrdata(path, saved)
    except MeasureError as error:
        raise BenchError(str(error))
    if time[-1] < plan.stop_s * 0.999:
        raise BenchError(f"{name}: the run ended at {time[-1] * 1e9:.3f} ns")
    nodes = [columns[f"v(ring{k})"] for k in range(NODES)]
    threshold = float(env["SIGNOFF_VDD"]) / 2
    edges = ring_edges(time, nodes, threshold, FIRST_EDGE_NS * 1e-9)

    # Fit the sensitivities to the line steps
    last_kick = plan.times_s[-1] + RECOVERY_PERIODS * edges.period_s
    levels = {line: columns[f"v({line})"] for line in LINES}
    sensitivities, scatter = fit_bias_steps(edges, time, levels, last_kick)
    progress("sensitivities " + ", ".join(f"{line} {value / 1e6:.1f} MHz/V" for line, value in sensitivities.items())
             + f", period scatter {scatter / 1e3:.1f} kHz rms")

    # Fit the kicks up to the first step, the lines moving the ring through those sensitivities
    window = time < plan.first_step_s
    deviation = sum(sensitivities[line] * levels[line][window] for line in LINES)
    kicks = fit_kicks(edges.before(plan.first_step_s), plan.times_s, RECOVERY_PERIODS * edges.period_s,
                      time[window], [("lines", deviation)])
    ordered = np.sort(kicks.phases)
    gaps = np.diff(np.concatenate([ordered, ordered[:1] + 1]))
    if gaps.max() > MAX_PHASE_GAP:
        raise BenchError(f"kick phases leave a gap of {gaps.max():.3f} of a period "
                         f"(ring at {kicks.f0_hz / 1e6:.2f} MHz)")
    progress(f"kicks: f0 {kicks.f0_hz / 1e6:.3f} MHz, fit residual {kicks.residual_s * 1e15:.0f} fs rms "
             f"over {kicks.edges_used} edges, rising slots within {kicks.slot_spread_s * 1e12:.2f} ps of even spacing")

    # Freeze the ring once the last kick has settled
    states, phases = frozen_states(time, nodes, edges, plan.times_s[-1] + STATE_DELAY_PERIODS * edges.period_s,
                                   STATES)
    return {"plan": plan, "kicks": kicks, "sensitivities": sensitivities, "states": states, "state_phases": phases}


def run_noise(env, run_dir, band, code, states, state_phases, sensitivities):
    """Node noise by phase, the lines' frequency noise by block, and the CPU seconds of ngspice"""
    decks = noise_decks(env, band, code, states, sensitivities)
    for _, outputs in decks.values():
        for raw in outputs:
            (run_dir / raw).unlink(missing_ok=True)
    results = run_parallel(run_dir, {name: deck for name, (deck, _) in decks.items()})
    cpu = 0.0
    for name, (_, outputs) in decks.items():
        cpu += results[name][1]
        progress(f"{name}: {results[name][1]:.0f} CPU s, {len(outputs)} noise analyses")

    # Read the node noise, each node standing for node 0 at its own phase
    phases, white, flicker = [], [], {population: [] for population in POPULATIONS}
    f_hz = None
    worst_share = 0.0
    for index, state_phase in enumerate(state_phases):
        for node in range(NODES):
            raw = f"state{index}_ring{node}.raw"
            frequencies, vectors = read_raw(run_dir / raw)
            if f_hz is None:
                f_hz = frequencies
            elif not np.allclose(frequencies, f_hz):
                raise BenchError(f"{raw}: frequency grid differs")
            node_white, node_flicker, shares = node_noise(raw, vectors)
            worst_share = max(worst_share, float(np.max(shares["bench"])))
            phases.append((state_phase - node / NODES) % 1.0)
            white.append(node_white)
            for population in POPULATIONS:
                flicker[population].append(node_flicker[population])
    progress(f"bench drivers give at most {worst_share:.1e} of any node's noise")

    # Read each line's own noise
    for line in LINES:
        frequencies, vectors = read_raw(run_dir / f"{line}.raw")
        if not np.allclose(frequencies, f_hz):
            raise BenchError(f"{line}.raw: frequency grid differs")
        power = sum(power for device, (power, _) in device_noise(line, vectors).items() if group_of(device) == "lines")
        progress(f"{line} noise at 1 MHz: {np.sqrt(np.interp(6, np.log10(f_hz), power)) * 1e9:.1f} nV/rtHz "
                 f"from the supply and bias blocks")

    # Read the frequency noise of all the lines together, by block
    frequencies, vectors = read_raw(run_dir / f"{LINE_OUTPUT}.raw")
    if not np.allclose(frequencies, f_hz):
        raise BenchError(f"{LINE_OUTPUT}.raw: frequency grid differs")
    blocks, shares = block_noise(LINE_OUTPUT, vectors)
    power = sum(power for power, _ in blocks.values())
    progress(f"line frequency noise at 1 MHz: {np.sqrt(np.interp(6, np.log10(f_hz), power)) / 1e3:.2f} kHz/rtHz, "
             f"ring's own share {np.max(shares['ring']):.1e}, bench's {np.max(shares['bench']):.1e}")
    return {"f_hz": f_hz, "phases": np.array(phases), "white": np.array(white),
            "flicker": {key: np.array(value) for key, value in flicker.items()}, "blocks": blocks, "cpu_s": cpu}


def measure(env, run_dir, band, code):
    """ISF, device noise and line noise of the ring at a lock point"""
    run_dir = Path(run_dir)
    started = own_cpu_s()
    progress(f"ring noise at band {band}, code {code}")
    kicks = run_kicks(env, run_dir, band, code)[0]
    noise = run_noise(env, run_dir, band, code, kicks["states"], kicks["state_phases"], kicks["sensitivities"])
    fit = kicks["kicks"]
    lines = block_lines(noise["f_hz"], noise["blocks"])
    isf = fit.shifts_s / kicks["plan"].charge_c
    ring = RingNoise(fit.f0_hz, NODES, fit.phases, isf, noise["phases"], noise["f_hz"], noise["white"],
                     noise["flicker"], lines)
    report(ring, phase_noise(ring))
    ring.cpu_s = kicks["cpu_s"] + noise["cpu_s"] + own_cpu_s() - started
    progress(f"measure: {ring.cpu_s:.0f} CPU s (kicks {kicks['cpu_s']:.0f}, noise {noise['cpu_s']:.0f})")
    return ring


def report(ring, noise):
    """The measured inputs, then L(1 MHz), the 1/f³ corner and S_phi of each component at three offsets

    Free-running jitter integrated from 10 kHz to 20 MHz means nothing here,
    since the loop removes the DCO's noise inside its bandwidth.
    """
    grid = (np.arange(GRID_POINTS) + 0.5) / GRID_POINTS
    isf = periodic(ring.isf_phase, ring.isf_s_per_c, grid)
    progress(f"ISF of one node: peak {np.max(np.abs(ring.isf_s_per_c)):.0f} s/C, "
             f"rms {np.sqrt(np.mean(isf ** 2)):.0f} s/C, dc {np.mean(isf):.1f} s/C over the cycle")
    white = np.sqrt(ring.white_a2_hz[:, -1]) * 1e12
    progress(f"white noise into one node: {white.min():.2f} to {white.max():.2f} pA/rtHz over the cycle")
    column = np.searchsorted(ring.f_hz, 1e6)
    for population, values in ring.flicker_a2_hz.items():
        peak = np.sqrt(values[:, column].max()) * 1e12
        if peak == 0:
            continue
        progress(f"{population} flicker into one node at {ring.f_hz[column] / 1e6:g} MHz: up to {peak:.2f} pA/rtHz")
    shares = noise.line_shares(1e6)
    progress("shares of the line noise at 1 MHz: " + ", ".join(f"{name} {share * 100:.1f}%"
                                                                 for name, share in shares.items()))
    total = float(sum(noise.at(1e6).values()))
    progress(f"estimated from the kicked ISF and .noise: L(1 MHz) = {10 * np.log10(total / 2):.1f} dBc/Hz, "
             f"1/f^3 corner {noise.corner_hz() / 1e3:.0f} kHz")
    offsets = (100e3, 1e6, 10e6)
    values = noise.at(np.array(offsets))
    for name, densities in values.items():
        text = ", ".join(f"{10 * np.log10(value):.1f} dB rad^2/Hz at {offset / 1e6:g} MHz"
                         for offset, value in zip(offsets, densities))
        progress(f"S_phi {name}: {text}")


def main():
    """The ring's noise alone at the band and code in RING_NOISE_BAND and RING_NOISE_CODE"""
    env = environment()
    try:
        band, code = int(os.environ["RING_NOISE_BAND"]), int(os.environ["RING_NOISE_CODE"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"RING_NOISE_BAND and RING_NOISE_CODE must give the lock point: {error}")
    measure(env, Path(env["SIGNOFF_DIR"]), band, code)


if __name__ == "__main__":
    run_main(main)

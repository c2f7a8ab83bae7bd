#!/usr/bin/env python3
"""Ring supply bench"""
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulation  # noqa: E402
from simulation import BenchError, progress  # noqa: E402

SUPPLY_LOW = 1.71
SUPPLY_HIGH = 1.89
SPECIFIED_TEMPERATURES = (-20.0, 125.0)
TEMPERATURE_SPAN = 40.0
TEMPERATURE_STEP = 10.0

# Every DC point falls back to gmin stepping in these blocks, about 0.2 CPU s each, so the sweeps
# are coarse and their ends are exact
SUPPLY_STEP = 0.03
DROPOUT_STEP = 0.02

# The ring's design load and a light ring, as a conductance that draws the current at the nominal vring
VRING_NOMINAL = 1.5
FULL_LOAD_A = 3e-3
LIGHT_LOAD_A = 0.3e-3

# Dropout is where vring has fallen 1% below its value at the low end of the supply
DROPOUT_FALL = 0.01
DROPOUT_FLOOR = 1.31

# Start-up from cold, judged at the end of the sequencer's 2 us wait
ENABLE_S = 10e-9
WAIT_S = 2e-6
SETTLE_BAND = 1e-3
SETTLE_SEEN_S = 0.2e-6

# The ring's switching ripple comes after the settling check, as a 1 GHz square of 0.5 mA peak to
# peak; the ring draws it at 16 times its own frequency, where the output capacitor filters it more
RIPPLE_START_S = 2.6e-6
RIPPLE_CYCLES = 200
RIPPLE_PERIOD_S = 1e-9
RIPPLE_A = 0.5e-3

NOISE_POINTS = (1e5, 1e6, 1e7)
NOISE_LABELS = ("100khz", "1mhz", "10mhz")
NOISE_BAND = (1e5, 20e6)
REJECTION_HZ = 1e6

# The ring's fixed gate load on bias_pf and bias_nf is one pfet and one nfet a stage, with their drains
# at half of vring. They draw from copies of vring, so the regulator's load stays the conductance above
RING_BIAS = simulation.ROOT / "spice" / "ring_bias.spice"
RING_STAGES = 8
LOAD_PFET = "sky130_fd_pr__pfet_01v8_lvt L=0.5 W=48 nf=6"
LOAD_NFET = "sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=3"
FIXED_NOISE_HZ = 1e6
POLE_BAND = (1e3, 10e6)

# Resistors of the feedback divider are found by their nets, so that the loop deck can break the
# loop between vring and the divider's top
DIVIDER_TOP = "vring"
DIVIDER_TAP = "fb"
BROKEN_TOP = "vring_divider"


def corner_conditions():
    env = simulation.environment()
    if not os.environ.get("SIGNOFF_TEMP"):
        raise BenchError("SIGNOFF_TEMP unset, so the corner's temperature is unknown")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    return env, float(env["SIGNOFF_VDD"]), temperature


def temperature_span(temperature):
    """The corner's 40 degC span, kept inside the specified range"""
    low = min(max(temperature - TEMPERATURE_SPAN / 2, SPECIFIED_TEMPERATURES[0]),
              SPECIFIED_TEMPERATURES[1] - TEMPERATURE_SPAN)
    return low, low + TEMPERATURE_SPAN


def subcircuit(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def broken_regulator(netlist_text):
    """A copy of ring_regulator whose divider hangs from its own port, for the loop gain"""
    text = subcircuit(netlist_text, "ring_regulator")
    lines = text.splitlines()
    first = lines[0].split()
    if first[2:] != ["vdda", "vssa", "enable", "vref", "vring"]:
        raise BenchError(f"ring_regulator has ports {' '.join(first[2:])}")
    lines[0] = f".subckt ring_regulator_broken {' '.join(first[2:])} {BROKEN_TOP}"
    moved = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].upper().startswith("XR") and DIVIDER_TOP in fields[1:3] and DIVIDER_TAP in fields[1:3]:
            fields[1:3] = [BROKEN_TOP if net == DIVIDER_TOP else net for net in fields[1:3]]
            lines[index] = " ".join(fields)
            moved += 1
    if moved == 0:
        raise BenchError(f"no resistor between {DIVIDER_TOP} and {DIVIDER_TAP} in ring_regulator")
    return "\n".join(lines)


def internal_nets(netlist_text, name):
    """Every net inside a subcircuit, less its ports, for the cold start's initial conditions"""
    lines = []
    for line in subcircuit(netlist_text, name).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    ports = set(lines[0].split()[2:])
    nets = set()
    for line in lines[1:-1]:
        fields = line.split()
        for field in fields[1:]:
            if "=" in field:
                break
            nets.add(field)
        # the last field before the parameters is the model or subcircuit name
        nets.discard(next(field for field in reversed(fields) if "=" not in field))
    return sorted(nets - ports - {"0"})


def deck_header(env):
    # The default sparse solver throughout, since KLU breaks .noise
    return [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", f".include {RING_BIAS}",
            ".options method=trap reltol=1e-4"]


def ring_load_lines():
    """ring_bias with the ring's gate load, one pfet and one nfet of each line through a meter"""
    lines = ["xfixed vdda_fixed 0 vring_fixed enable nref bias_pf bias_nf ring_bias",
             "ering_copy ring_copy 0 vring 0 1", "ehalf half 0 vring 0 0.5",
             "vmeter_pf ring_copy pf_source 0", "vmeter_nf half nf_drain 0"]
    for stage in range(RING_STAGES):
        source, drain = ("pf_source", "nf_drain") if stage == 0 else ("ring_copy", "half")
        lines += [f"xload_pf{stage} half bias_pf {source} vring {LOAD_PFET}",
                  f"xload_nf{stage} {drain} bias_nf 0 0 {LOAD_NFET}"]
    return lines


def supply_lines(regulator):
    """vdda through a meter for each block, the reference and the ring's load"""
    conductance = FULL_LOAD_A / VRING_NOMINAL
    return ["vdda vdda 0 dc {vdd} ac 0",
            "vmeter_bandgap vdda vdda_bandgap 0",
            "vmeter_bias vdda vdda_bias 0",
            "vmeter_regulator vdda vdda_regulator 0",
            "vmeter_fixed vdda vdda_fixed 0",
            "vmeter_fixed_ring vring vring_fixed 0",
            "xbandgap vdda_bandgap 0 enable vref bandgap",
            "xbias vdda_bias 0 enable nbias nref bias_gen",
            # The DAC's unit-cell gates on nbias, about 2200 um2
            "xdac_gates vssa_gates nbias vssa_gates vssa_gates sky130_fd_pr__nfet_01v8 W=220 L=10",
            "vgates vssa_gates 0 0",
            regulator,
            f"gload vring 0 vring 0 {conductance:.6g}",
            *ring_load_lines()]


def system_deck(env, vdd, temperature, netlist_text, ring_bias_text):
    low, high = temperature_span(temperature)
    enable_end = ENABLE_S + 0.1e-9
    ripple_end = RIPPLE_START_S + RIPPLE_CYCLES * RIPPLE_PERIOD_S
    lines = ["Ring supply: bandgap, bias generator, regulator and ring bias on one vdda", *deck_header(env),
             f"venable enable 0 dc {{vdd}} pwl(0 0 {ENABLE_S:.4g} 0 {enable_end:.4g} {{vdd}})",
             *supply_lines("xregulator vdda_regulator 0 enable vref vring ring_regulator"),
             f"iripple vring 0 pulse(0 {RIPPLE_A:g} {RIPPLE_START_S:.4g} 50p 50p "
             f"{RIPPLE_PERIOD_S / 2 - 50e-12:.4g} {RIPPLE_PERIOD_S:.4g} {RIPPLE_CYCLES})",
             f"iripple_mean 0 vring pulse(0 {RIPPLE_A / 2:g} {RIPPLE_START_S:.4g} 50p 50p "
             f"{ripple_end - RIPPLE_START_S:.4g} 1 1)"]

    # Probes into the fixed diodes for the filters' pole, off but for that run
    lines += ["iprobe_pf vring xfixed.pd dc 0 ac 0", "iprobe_nf 0 xfixed.nd dc 0 ac 0"]

    # Start from cold: every node of the four blocks at 0 V, with vdda already up
    cold = ["vref", "vring", "nbias", "nref", "bias_pf", "bias_nf"]
    for instance, cell in (("xbandgap", "bandgap"), ("xbias", "bias_gen"), ("xregulator", "ring_regulator")):
        cold += [f"{instance}.{net}" for net in internal_nets(netlist_text, cell)]
    cold += [f"xfixed.{net}" for net in internal_nets(ring_bias_text, "ring_bias")]
    lines += [f".ic v({net})=0" for net in cold]

    saved = "v(vring) v(vref) v(nbias)"
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",

              # Operating point at the corner
              "op",
              "let vring_op = v(vring)", "let vref_op = v(vref)", "let nbias_op = v(nbias)",
              "let supply_regulator = i(vmeter_regulator)", "let supply_bandgap = i(vmeter_bandgap)",
              "let supply_bias = i(vmeter_bias)",
              "let supply_fixed = i(vmeter_fixed)", "let supply_fixed_ring = i(vmeter_fixed_ring)",
              "let fixed_pf_op = i(vmeter_pf)", "let fixed_nf_op = i(vmeter_nf)",
              "print vring_op vref_op nbias_op supply_regulator supply_bandgap supply_bias",
              "print supply_fixed supply_fixed_ring fixed_pf_op fixed_nf_op",

              # Supply range up and down, then the temperature span
              f"dc vdda {SUPPLY_LOW} {SUPPLY_HIGH} {SUPPLY_STEP}", f"wrdata supply_up.dat {saved}",
              f"dc vdda {SUPPLY_HIGH} {SUPPLY_LOW} {-SUPPLY_STEP}", f"wrdata supply_down.dat {saved}",
              f"dc temp {low:g} {high:g} {TEMPERATURE_STEP:g}", f"wrdata temperature.dat {saved}",

              # Dropout from the low end of the supply
              f"dc vdda {SUPPLY_LOW} {DROPOUT_FLOOR} {-DROPOUT_STEP}", "wrdata dropout.dat v(vring)",

              # Supply rejection
              "alter @vdda[acmag] = 1",
              f"ac dec 20 {REJECTION_HZ / 10:g} {REJECTION_HZ * 10:g}",
              "let rejection = db(v(vring))", "wrdata rejection.dat rejection",
              "alter @vdda[acmag] = 0",

              # Filter of each fixed line, from its diode to the ring's gates
              "alter @iprobe_pf[acmag] = 1", "alter @iprobe_nf[acmag] = 1",
              f"ac dec 20 {POLE_BAND[0]:g} {POLE_BAND[1]:g}",
              "let filter_pf = mag((v(bias_pf) - v(vring)) / (v(xfixed.pd) - v(vring)))",
              "let filter_nf = mag(v(bias_nf) / v(xfixed.nd))",
              "wrdata filters.dat filter_pf filter_nf",
              "alter @iprobe_pf[acmag] = 0", "alter @iprobe_nf[acmag] = 0",

              # Noise of vring and of vref
              f"noise v(vring) vdda dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
              "setplot previous", "let vring_noise = onoise_spectrum", "wrdata noise_vring.dat vring_noise",
              f"noise v(vref) vdda dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
              "setplot previous", "let vref_noise = onoise_spectrum", "wrdata noise_vref.dat vref_noise",
              f"noise v(vring, bias_pf) vdda dec 10 {FIXED_NOISE_HZ / 10:g} {FIXED_NOISE_HZ * 10:g}",
              "setplot previous", "let bias_pf_noise = onoise_spectrum", "wrdata noise_bias_pf.dat bias_pf_noise",
              f"noise v(bias_nf) vdda dec 10 {FIXED_NOISE_HZ / 10:g} {FIXED_NOISE_HZ * 10:g}",
              "setplot previous", "let bias_nf_noise = onoise_spectrum", "wrdata noise_bias_nf.dat bias_nf_noise",

              # Start-up, then the ring's ripple
              f"tran 1n {ripple_end:.4g} 0 2n",
              "let fixed_pf = i(vmeter_pf)", "let fixed_nf = i(vmeter_nf)",
              f"wrdata startup.dat {saved} fixed_pf fixed_nf",
              ".endc", ".end", ""]
    return "\n".join(lines)


def loop_deck(env, netlist_text):
    """Loop gain with a voltage injected between vring and the divider, at full and light load

    vring is driven by the pass device and the output capacitor, a few tens of ohms at the unity-gain
    frequency, and the divider presents over a kilohm, so the injection reads the loop gain to a few per cent.
    """
    lines = ["Ring supply: regulator loop gain", *deck_header(env), broken_regulator(netlist_text),
             "venable enable 0 dc {vdd}",
             *supply_lines(f"xregulator vdda_regulator 0 enable vref vring {BROKEN_TOP} ring_regulator_broken"),
             f"vinject {BROKEN_TOP} vring dc 0 ac 1"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name, load in (("full", FULL_LOAD_A), ("light", LIGHT_LOAD_A)):
        lines += [f"alter gload gain = {load / VRING_NOMINAL:.6g}",
                  "ac dec 40 1k 1g",
                  f"let loop = -v(vring)/v({BROKEN_TOP})",
                  "let loop_db = db(loop)", "let loop_phase = cph(loop)*180/pi",
                  f"wrdata loop_{name}.dat loop_db loop_phase"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames"""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise BenchError(f"{path.name} holds fewer than two rows")
    names = rows[0]
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if data.shape[1] != len(names) or not np.isfinite(data).all():
        raise BenchError(f"{path.name}: ragged or not finite")
    return {name: data[:, index] for index, name in enumerate(names)} | {"scale": data[:, 0]}


def at(table, name, value):
    """A column's value at a scale point, on a logarithmic scale for frequencies"""
    scale = table["scale"]
    if not scale.min() <= value <= scale.max():
        raise BenchError(f"{value:g} lies outside the run's scale")
    return float(np.interp(math.log10(value), np.log10(scale), table[name]))


def sorted_pair(scale, values):
    order = np.argsort(scale)
    return scale[order], values[order]


def dropout_supply(table, vring_low_end):
    """Highest vdda below the low end of the supply at which vring has fallen by DROPOUT_FALL"""
    supply, vring = table["scale"], table["v(vring)"]
    if not supply[0] > supply[-1]:
        raise BenchError("the dropout sweep does not run downwards")
    limit = vring_low_end * (1 - DROPOUT_FALL)
    below = np.nonzero(vring < limit)[0]
    if not below.size or below[0] == 0:
        raise BenchError(f"vring never fell below {limit:.4f} V between {SUPPLY_LOW} and {DROPOUT_FLOOR} V")
    index = below[0]
    return float(np.interp(limit, [vring[index], vring[index - 1]], [supply[index], supply[index - 1]]))


def unity_crossing(table):
    """Frequency and phase margin where the loop gain first falls through 0 dB"""
    frequency, gain, phase = table["scale"], table["loop_db"], table["loop_phase"]
    if gain[0] <= 0:
        raise BenchError(f"the loop gain at {frequency[0]:g} Hz is {gain[0]:.1f} dB")
    if abs(phase[0]) > 45:
        raise BenchError(f"the loop gain starts at {phase[0]:.0f} degrees, so the loop is not negative feedback")
    falls = np.nonzero(gain <= 0)[0]
    if not falls.size:
        raise BenchError("the loop gain never falls through 0 dB")
    index = falls[0]
    share = gain[index - 1] / (gain[index - 1] - gain[index])
    crossing = 10 ** (np.log10(frequency[index - 1]) + share * np.log10(frequency[index] / frequency[index - 1]))
    crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(crossing), float(180 + crossing_phase), float(gain[0])


def startup_figures(table, final):
    """vring's error at the end of the wait, and its last exit from the settling band before the ripple"""
    time, vring = table["scale"], table["v(vring)"]
    if time[-1] < RIPPLE_START_S:
        raise BenchError(f"the start-up run stopped at {time[-1] * 1e6:.3f} us")
    error = (np.interp(ENABLE_S + WAIT_S, time, vring) - final) / final
    quiet = time < RIPPLE_START_S
    outside = np.nonzero(quiet & (np.abs(vring - final) > SETTLE_BAND * final))[0]
    settled = None
    if outside.size and time[outside[-1]] < RIPPLE_START_S - SETTLE_SEEN_S:
        settled = float(time[outside[-1] + 1] - ENABLE_S)
    return float(error), settled


def relative_error(table, name, final):
    time = table["scale"]
    return float((np.interp(ENABLE_S + WAIT_S, time, table[name]) - final) / final)


def worse_error(errors):
    """The error of larger size, with its sign"""
    return max(errors, key=abs)


def pole_frequency(table, name):
    """Where a low-pass transfer first falls 3 dB below its value at the lowest frequency"""
    frequency, gain = table["scale"], table[name]
    if gain[0] <= 0:
        raise BenchError(f"{name} is {gain[0]:g} at {frequency[0]:g} Hz")
    level = gain / gain[0]
    below = np.nonzero(level <= 1 / math.sqrt(2))[0]
    if not below.size:
        raise BenchError(f"{name} never falls 3 dB inside {frequency[0]:g} to {frequency[-1]:g} Hz")
    index = below[0]
    points = np.log10(frequency[index - 1:index + 1])
    return float(10 ** np.interp(-0.5 * math.log10(2), np.log10(level[[index, index - 1]]), points[::-1]))


def main():
    env, vdd, temperature = corner_conditions()
    run_dir = Path(env["SIGNOFF_DIR"])
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    if not RING_BIAS.is_file():
        raise BenchError(f"{RING_BIAS} is missing")
    ring_bias_text = RING_BIAS.read_text()
    low, high = temperature_span(temperature)
    progress(f"corner {env['SIGNOFF_CORNER']}, vdda {vdd} V, {temperature:g} C, span {low:g} to {high:g} C, "
             f"run folder {run_dir}")

    # Run the system deck and the loop deck side by side
    results = simulation.run_parallel(run_dir, {"supply": system_deck(env, vdd, temperature, netlist_text, ring_bias_text),
                                                "loop": loop_deck(env, netlist_text)})
    values = simulation.figures(results["supply"][0])
    needed = ["vring_op", "vref_op", "nbias_op", "supply_regulator", "supply_bandgap", "supply_bias",
              "supply_fixed", "supply_fixed_ring", "fixed_pf_op", "fixed_nf_op"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError(f"supply.log has no {', '.join(missing)}")
    vring, vref = values["vring_op"], values["vref_op"]
    progress(f"operating point: vring {vring:.4f} V, vref {vref:.4f} V, nbias {values['nbias_op']:.4f} V")

    # Operating point and power
    load_a = FULL_LOAD_A * vring / VRING_NOMINAL
    regulator_mw = (vdd * values["supply_regulator"] - vring * (load_a + values["supply_fixed_ring"])) * 1e3
    bandgap_mw = vdd * values["supply_bandgap"] * 1e3
    print(f"vring_v = {vring:.5f}")
    print(f"vref_v = {vref:.5f}")
    print(f"vring_error_pct = {(vring / VRING_NOMINAL - 1) * 100:.3f}")
    print(f"regulator_mw = {regulator_mw:.3f}")
    print(f"bandgap_mw = {bandgap_mw:.3f}")
    print(f"power_mw = {regulator_mw + bandgap_mw:.3f}")
    print(f"ring_bias_mw = {(vdd * values['supply_fixed'] + vring * values['supply_fixed_ring']) * 1e3:.3f}")
    print(f"fixed_pf_ua = {values['fixed_pf_op'] * 1e6:.1f}")
    print(f"fixed_nf_ua = {values['fixed_nf_op'] * 1e6:.1f}")

    # Supply range, both ways, and DC rejection
    up = read_table(run_dir / "supply_up.dat")
    down = read_table(run_dir / "supply_down.dat")
    for sweep in (up, down):
        for end in (SUPPLY_LOW, SUPPLY_HIGH):
            if not np.isclose(sweep["scale"], end, atol=1e-6).any():
                raise BenchError(f"a supply sweep missed {end} V")
        if abs(np.interp(vdd, *sorted_pair(sweep["scale"], sweep["v(vring)"])) - vring) > 1e-3:
            raise BenchError("a supply sweep left the operating point's solution")
    swept = np.concatenate([up["v(vring)"], down["v(vring)"]])
    shift = swept.max() - swept.min()
    end_to_end = abs(up["v(vring)"][-1] - up["v(vring)"][0])
    print(f"vring_shift_mv = {shift * 1e3:.3f}")
    print(f"vref_shift_mv = {np.ptp(np.concatenate([up['v(vref)'], down['v(vref)']])) * 1e3:.3f}")
    print(f"psrr_dc_db = {20 * math.log10((SUPPLY_HIGH - SUPPLY_LOW) / max(end_to_end, 1e-9)):.1f}")

    # Temperature span
    span = read_table(run_dir / "temperature.dat")
    if abs(span["scale"][0] - low) > 1e-6 or abs(span["scale"][-1] - high) > 1e-6:
        raise BenchError(f"the temperature sweep ran from {span['scale'][0]:g} to {span['scale'][-1]:g} C")
    print(f"vring_temp_shift_mv = {np.ptp(span['v(vring)']) * 1e3:.3f}")
    print(f"vref_temp_shift_mv = {np.ptp(span['v(vref)']) * 1e3:.3f}")

    # Dropout with the full load
    dropout = read_table(run_dir / "dropout.dat")
    print(f"dropout_margin_mv = {(SUPPLY_LOW - dropout_supply(dropout, dropout['v(vring)'][0])) * 1e3:.1f}")

    # Rejection at 1 MHz
    rejection = read_table(run_dir / "rejection.dat")
    print(f"psrr_1mhz_db = {-at(rejection, 'rejection', REJECTION_HZ):.1f}")

    # Noise densities
    for name in ("vring", "vref"):
        noise = read_table(run_dir / f"noise_{name}.dat")
        column = f"{name}_noise"
        for frequency, label in zip(NOISE_POINTS, NOISE_LABELS):
            print(f"{name}_noise_{label}_nv = {at(noise, column, frequency) * 1e9:.2f}")
        print(f"{name}_noise_max_nv = {noise[column].max() * 1e9:.2f}")
    for name in ("bias_pf", "bias_nf"):
        noise = read_table(run_dir / f"noise_{name}.dat")
        print(f"{name}_noise_1mhz_nv = {at(noise, f'{name}_noise', FIXED_NOISE_HZ) * 1e9:.2f}")

    # Pole of the fixed lines' filters, the higher of the two
    filters = read_table(run_dir / "filters.dat")
    poles = [pole_frequency(filters, name) for name in ("filter_pf", "filter_nf")]
    progress(f"filter poles: bias_pf {poles[0] / 1e3:.2f} kHz, bias_nf {poles[1] / 1e3:.2f} kHz")
    print(f"fixed_pole_khz = {max(poles) / 1e3:.2f}")

    # Loop gain at full and light load
    for name in ("full", "light"):
        crossing, margin, gain_db = unity_crossing(read_table(run_dir / f"loop_{name}.dat"))
        suffix = "" if name == "full" else "_light"
        print(f"loop_gain{suffix}_db = {gain_db:.1f}")
        print(f"unity_gain{suffix}_mhz = {crossing / 1e6:.2f}")
        print(f"phase_margin{suffix}_deg = {margin:.1f}")

    # Start-up from cold and the ring's ripple
    startup = read_table(run_dir / "startup.dat")
    error, settled = startup_figures(startup, vring)
    print(f"vring_error_2us_pct = {error * 100:.4f}")
    print(f"vref_error_2us_pct = {relative_error(startup, 'v(vref)', vref) * 100:.4f}")
    print(f"nbias_error_2us_pct = {relative_error(startup, 'v(nbias)', values['nbias_op']) * 100:.4f}")
    fixed_errors = [relative_error(startup, f"fixed_{line}", values[f"fixed_{line}_op"]) for line in ("pf", "nf")]
    progress(f"fixed currents at the end of the wait: bias_pf {fixed_errors[0]:+.4%}, bias_nf {fixed_errors[1]:+.4%}")
    print(f"fixed_error_2us_pct = {worse_error(fixed_errors) * 100:.4f}")
    if settled is None:
        progress(f"vring did not stay within {SETTLE_BAND:.1%} of {vring:.4f} V before the ripple, "
                 "so no start-up time is printed")
    else:
        print(f"startup_us = {settled * 1e6:.3f}")
    ripple = startup["v(vring)"][startup["scale"] > RIPPLE_START_S + RIPPLE_CYCLES * RIPPLE_PERIOD_S / 2]
    print(f"ripple_mv = {np.ptp(ripple) * 1e3:.3f}")

    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {sum(cpu for _, cpu in results.values()) + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    simulation.run_main(main)

#!/usr/bin/env python3
"""Closed-loop bench"""
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
LOOP = ROOT / "benches/loop"
REF_HZ = 40.0e6
NOMINAL_GAIN_HZ = 320.0e3
SCALE_ONE = 64
STEP_LSB = 24
START_PHASE_LSB = 138.5
SETTLE_REFS = 230
CORE_REFS = 10
CORE_STEP_LSB = 4
SEARCH_STOP_NS = 36
TRAN_STEP = "25p"
PHASE_LOAD = "56f"
TAP_LEAD_S = 61e-12
IDLE_STEP = "200p"

STD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BLOCKS = ["fine_dac", "dco_ring", "phase_sampler", "div16", "div2", "div4", "pll_core"]
RTL_FILES = sorted((ROOT / "rtl").glob("*.sv"))


def bus(name, width):
    return " ".join(f"{name}{bit}" for bit in range(width))


def bus_msb(name, width):
    return " ".join(f"{name}{bit}" for bit in reversed(range(width)))


class BenchError(Exception):
    pass


def progress(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def half_supply():
    return float(os.environ["SIGNOFF_VDD"]) / 2


def run_ngspice(run_dir, name, text):
    return run_parallel(run_dir, {name: text})[name]


def run_parallel(run_dir, decks):
    """Run several decks at once, one ngspice thread each

    A deck given as (folder, text) runs in its own folder, which keeps the
    logs that its logic writes apart from the others'.
    """
    running = {}
    folders = {}
    for name, text in decks.items():
        folder = run_dir
        if isinstance(text, tuple):
            folder, text = text
        folders[name] = folder
        deck = folder / f"{name}.cir"
        deck.write_text(text)
        progress(f"ngspice {deck.name}")
        log = open(folder / f"{name}.log", "w")
        running[name] = (subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                          stdout=log, stderr=subprocess.STDOUT), log)
    results = {}
    for name, (process, log) in running.items():
        _, status, usage = os.wait4(process.pid, 0)
        log.close()
        cpu = usage.ru_utime + usage.ru_stime
        text = (folders[name] / f"{name}.log").read_text()
        reversal = worst_reversal(text)
        if reversal > MAX_REVERSAL_S:
            raise BenchError(f"{name}.cir: the logic was stepped back {reversal * 1e12:.1f} ps")
        fatal = [line for line in text.splitlines()
                 if FATAL.search(line) and not REVERSAL.search(line) and not line.startswith("Warning")]
        if os.waitstatus_to_exitcode(status) != 0 or fatal:
            raise BenchError(f"{name}.cir: ngspice failed: {'; '.join(fatal[:3]) or status}")
        results[name] = (text, cpu)
    return results


# ngspice can reject a step after Icarus has gone ahead, and Icarus cannot go back,
# so an input reaches the logic up to one rejected step late. The logic samples on
# ref_clock 25 ns apart and the stand-in's edges come from its own clock, so this is
# bounded by the largest step (200 ps) and reported rather than failed.
REVERSAL = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI")
MAX_REVERSAL_S = 250e-12

# A warning that one way to the operating point failed is not a failure, so
# only errors and failed measurements count
FATAL = re.compile(r"\berror\b|failed|aborted|timestep too small|singular", re.I)


def worst_reversal(text):
    steps = [float(ahead) - float(back) for ahead, back in REVERSAL.findall(text)]
    return max(steps, default=0.0)


def figures(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def compile_cosim(run_dir, top, sources):
    image = run_dir / top
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top] + [str(path) for path in RTL_FILES + sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}: {result.stderr.strip()}")
    return image.name


def header(env, blocks):
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             f".include {STD_CELLS.replace('$PDK_ROOT', os.environ['PDK_ROOT'])}"]
    lines += [f".include {ROOT / 'spice' / (block + '.spice')}" for block in blocks]
    lines += [".options method=trap reltol=1e-3 klu xtrtol=7",
              "vdda vdda 0 {vdd}", "vssa vssa 0 0", "vddd vddd 0 {vdd}", "vssd vssd 0 0"]
    return "\n".join(lines)


def reference_source(start_ns):
    # Reference through a real source impedance with 300 ps edges
    return "\n".join([
        f"vref ref_source 0 pulse(0 {{vdd}} {start_ns}n 300p 300p 12.2n 25n)",
        "rref ref_source ref 100"])


def digital_driver(node, level_high):
    # A static logic input through a kit inverter, as the logic would drive it
    level = "0" if level_high else "{vdd}"
    return (f"v{node}_in {node}_in 0 {level}\n"
            f"x{node}_driver {node}_in vssd vssd vddd vddd {node} sky130_fd_sc_hd__inv_2")


BRIDGES = """.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.model phase_edge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)"""


def core_instance(inputs_prefix=""):
    return "\n".join([
        "xcore vdda vssa vddd vssd ref bias_enable ring_start divider_reset_n",
        f"+ {bus('band', 4)} {bus('fine', 8)}",
        f"+ {bus('phase', 16)} clk320 clk160",
        f"+ {bus('code', 16)} {bus('count_sample', 6)} count3 ref_clock pll_core"])


def output_loads():
    lines = [f"cphase{k} phase{k} vssd 50f" for k in range(16)]
    lines += ["cclk320 clk320 vssd 200f", "cclk160 clk160 vssd 200f"]
    return "\n".join(lines)


# DCO tuning at the corner: ring, bank, DAC, bias and loaded buffers, as in pll_core
def dco_deck(env, band, code, stop_ns=24):
    lines = [f"DCO tuning point band {band} code {code}", header(env, ["fine_dac", "dco_ring"]),
             "xbias vdda vssa bias_enable nbias bias_gen",
             f"xdac vdda vssa nbias {bus('fine', 8)} bias_p bias_n fine_dac",
             f"xring vdda vssa bias_p bias_n {bus('band', 4)} ring_start {bus('ring', 16)} dco_ring"]
    lines += [f"xbuffer{k} vddd vssd ring{k} phase{k} tap{k} phase_buffer" for k in range(16)]
    lines += [f"cphase{k} phase{k} vssd {PHASE_LOAD}" for k in range(16)]
    lines += [f"ctap{k} tap{k} vssd 20f" for k in range(16)]
    lines += ["vbias_enable_in bias_enable_in 0 0",
              "xbias_enable bias_enable_in vssd vssd vddd vddd bias_enable sky130_fd_sc_hd__inv_2",
              "vring_start_in ring_start_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)",
              "xring_start ring_start_in vssd vssd vddd vddd ring_start sky130_fd_sc_hd__inv_2"]
    for bit in range(4):
        lines.append(digital_driver(f"band{bit}", band >> bit & 1))
    for bit in range(8):
        lines.append(digital_driver(f"fine{bit}", code >> bit & 1))
    lines += [".save v(phase0)", f".tran {TRAN_STEP} {stop_ns}n",
              ".control", "set num_threads=1", "run",
              f"meas tran t_first when v(phase0)={half_supply()} rise=4",
              f"meas tran t_last when v(phase0)={half_supply()} rise=12",
              "let f_hz = 8/(t_last - t_first)",
              "print f_hz", ".endc", ".end"]
    return "\n".join(lines)


def dco_points(env, run_dir, points, stop_ns=24):
    """Frequency at each (band, code), and the CPU seconds spent"""
    decks = {f"dco_b{band}_c{code}": dco_deck(env, band, code, stop_ns) for band, code in points}
    results = run_parallel(run_dir, decks)
    frequencies = {}
    cpu = 0.0
    for (band, code), name in zip(points, decks):
        log, seconds = results[name]
        value = figures(log).get("f_hz")
        if value is None or not math.isfinite(value) or value <= 0:
            raise BenchError(f"{name}: no frequency measured")
        progress(f"band {band} code {code}: {value / 1e6:.2f} MHz")
        frequencies[(band, code)] = value
        cpu += seconds
    return frequencies, cpu


def fit_dco(env, run_dir):
    target = 16 * REF_HZ

    # Find the band whose middle code lies nearest the target
    # A slow band at ss_hot needs the longer run to show twelve periods
    measured, cpu = dco_points(env, run_dir, [(band, 128) for band in (6, 7, 8)], stop_ns=SEARCH_STOP_NS)
    while True:
        bands = sorted(band for band, _ in measured)
        slowest, fastest = bands[-1], bands[0]
        if measured[(slowest, 128)] > target and slowest < 15:
            more, seconds = dco_points(env, run_dir, [(slowest + 1, 128), (slowest + 2, 128)][:15 - slowest],
                                       stop_ns=SEARCH_STOP_NS)
        elif measured[(fastest, 128)] < target and fastest > 0:
            more, seconds = dco_points(env, run_dir, [(fastest - 1, 128), (fastest - 2, 128)][:fastest],
                                       stop_ns=SEARCH_STOP_NS)
        else:
            break
        measured.update(more)
        cpu += seconds
    band = min(measured, key=lambda point: abs(measured[point] - target))[0]

    # Fit the gain near the lock code, from a span of 15% of f
    guess = round(128 + (target - measured[(band, 128)]) / (0.15 * target / 255))
    codes = [max(0, min(223, guess - 16)), max(32, min(255, guess + 16))]
    local, seconds = dco_points(env, run_dir, [(band, code) for code in codes])
    cpu += seconds
    (code_a, f_a), (code_b, f_b) = [(code, local[(band, code)]) for code in codes]
    gain = (f_b - f_a) / (code_b - code_a)
    if gain <= 0:
        raise BenchError(f"DCO gain is not positive in band {band}: {local}")
    f_code0 = f_a - gain * code_a
    lock_code = round((target - f_code0) / gain)
    if not 0 <= lock_code <= 255:
        raise BenchError(f"band {band} cannot reach {target / 1e6:.0f} MHz: {local}")
    return {"band": band, "gain_hz": gain, "f_code0_hz": f_code0, "lock_code": lock_code, "cpu_s": cpu}


def cosim_model(name, image, args):
    quoted = " ".join(f'"{arg}"' for arg in [image] + args)
    return f'.model {name} d_cosim simulation="ivlng" delay=1e-12 sim_args=[{quoted}]'


# Settling run: behavioural DCO and counter, transistor buffers and sampler, the RTL
def settle_deck(env, run_dir, fit, scale):
    image = compile_cosim(run_dir, "settle_top",
                          [LOOP / "settle_top.sv", LOOP / "register_writer.sv",
                           LOOP / "dco_stand_in.sv", LOOP / "reference_log.sv"])
    refs = SETTLE_REFS + 20
    args = [f"+f_code0_hz={fit['f_code0_hz']:.6e}", f"+gain_hz={fit['gain_hz']:.6e}",
            "+count_delay_s=150e-12", "+carry_delay_s=400e-12", f"+start_phase_lsb={START_PHASE_LSB}",
            f"+band={fit['band']}", f"+fine={fit['lock_code']}", f"+scale={scale}",
            f"+step={STEP_LSB}", "+settle_refs=4", f"+tap_lead_s={TAP_LEAD_S}",
            "+windowed", "+edge_offset_s=26e-12"]
    lines = ["Loop settling run with a behavioural DCO", header(env, ["phase_sampler"]),
             BRIDGES, reference_source(5),
             f"adigital_in [ref_clock {bus_msb('code', 16)} {bus_msb('count_sample', 6)}]"
             f" [d_ref_clock {bus_msb('d_code', 16)} {bus_msb('d_count_sample', 6)}] to_digital",
             f"aloop [d_ref_clock {bus_msb('d_code', 16)} {bus_msb('d_count_sample', 6)}]"
             f" [{bus_msb('d_ring', 16)} d_tap10 {bus_msb('d_count', 6)}] null settle",
             cosim_model("settle", image, args),
             f"aring [{bus_msb('d_ring', 16)} d_tap10] [{bus_msb('phase', 16)} tap10] phase_edge",
             f"acount [{bus_msb('d_count', 6)}] [{bus_msb('count', 6)}] to_analog"]

    # The stand-in stands for the ring and its buffers, so its phases drive the sampler
    lines += ["xsampler vddd vssd ref " + bus("phase", 16) + " tap10 " + bus("count", 6),
              "+ " + bus("code", 16) + " " + bus("count_sample", 6) + " ref_clock phase_sampler",
              ".save v(ref_clock) v(ref)", f".tran {TRAN_STEP} {refs * 25 + 5}n 0 {IDLE_STEP}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata settle.dat v(ref_clock) v(ref)", ".endc", ".end"]
    return "\n".join(lines)


def writer_log(run_dir):
    values = figures((run_dir / "register_writer.log").read_text())
    for name in ("phase_word", "target", "closed_ns"):
        if name not in values:
            raise BenchError(f"register writer did not reach the loop closure ({name} missing)")
    return values


def measure_loop(run_dir, wrdata, errors_csv, model_csv=None, skip_refs=0, window=40, dco_edges=None,
                 ref_delay_s=0.0):
    dco = ["--dco-edges", str(run_dir / dco_edges)] if dco_edges else ["--dco", "v(phase2)"]
    command = [sys.executable, "-m", "measure.loop", str(run_dir / wrdata),
               "--ref", "v(ref_clock)", *dco, "--vdd", os.environ["SIGNOFF_VDD"], "--ref-delay", str(ref_delay_s),
               "--errors-out", str(run_dir / errors_csv), "--window", str(window),
               "--skip-refs", str(skip_refs)]
    if model_csv:
        command += ["--model-errors", str(run_dir / model_csv), "--step", str(STEP_LSB)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (run_dir / f"{errors_csv}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"measure.loop failed on {wrdata}: {result.stderr.strip().splitlines()[-1:]}")
    return figures(result.stdout)


def read_reference_log(run_dir):
    rows = []
    with open(run_dir / "reference.log") as handle:
        next(handle)
        for line in handle:
            fields = line.split()
            rows.append({"time_s": float(fields[0]), "code": int(fields[1], 16),
                         "count_sample": int(fields[2]), "fine": int(fields[3])})
    return rows


# Transistor run: the whole analog core with the RTL, started near lock
def core_deck(env, run_dir, fit, scale, full=False):
    image = compile_cosim(run_dir, "core_top",
                          [LOOP / "core_top.sv", LOOP / "register_writer.sv", LOOP / "reference_log.sv"])
    step = STEP_LSB if full else CORE_STEP_LSB
    args = [f"+band={fit['band']}", f"+fine={fit['lock_code']}", f"+scale={scale}",
            f"+step={step}", "+settle_refs=5"]

    # Reset, writes, ring start and phase read take about 23 references
    # The phase is read once the divider has counted a whole reference, because
    # a read while it still sits in reset gives a stale count.
    refs = 23 + (SETTLE_REFS if full else CORE_REFS) + 2
    outputs = f"{bus_msb('d_band', 4)} {bus_msb('d_fine', 8)} d_bias_enable d_ring_start d_divider_reset_n"
    lines = ["Loop transistor run", header(env, BLOCKS), BRIDGES, reference_source(5),
             core_instance(), output_loads(),
             f"adigital_in [ref_clock {bus_msb('code', 16)} {bus_msb('count_sample', 6)} count3]"
             f" [d_ref_clock {bus_msb('d_code', 16)} {bus_msb('d_count_sample', 6)} d_count3] to_digital",
             f"aloop [d_ref_clock {bus_msb('d_code', 16)} {bus_msb('d_count_sample', 6)} d_count3]"
             f" [{outputs}] null control",
             cosim_model("control", image, args),
             f"alogic_out [{outputs}] [{outputs.replace('d_', 'logic_')}] to_analog"]

    # Logic outputs reach the core through kit buffers
    for name in [f"band{bit}" for bit in range(4)] + [f"fine{bit}" for bit in range(8)] + \
            ["ring_start", "divider_reset_n"]:
        lines.append(f"x{name}_buffer logic_{name} vssd vssd vddd vddd {name} sky130_fd_sc_hd__buf_2")

    # Bias starts from its preset operating point
    lines += ["vbias_enable_in bias_enable_in 0 0",
              "xbias_enable bias_enable_in vssd vssd vddd vddd bias_enable sky130_fd_sc_hd__inv_2",
              "rlogic_bias_enable logic_bias_enable 0 1meg",
              ".save v(ref_clock) v(phase2) v(phase0) v(ref)", f".tran {TRAN_STEP} {refs * 25 + 5}n 0 {IDLE_STEP}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata core.dat v(ref_clock) v(phase2) v(phase0) v(ref)", ".endc", ".end"]
    return "\n".join(lines)


def fraction(code):
    """Last phase high before ref, and whether the thermometer code is whole"""
    bits = [code >> k & 1 for k in range(16)]
    ends = [k for k in range(16) if bits[k] and not bits[(k + 1) % 16]]
    if len(ends) != 1:
        return None
    return ends[0]


def wrap(value, span):
    return (value + span // 2) % span - span // 2


def judge_core(run_dir, window):
    rows = read_reference_log(run_dir)
    writer = writer_log(run_dir)
    wave = {}
    with open(run_dir / "core_errors.csv") as handle:
        for row in csv.DictReader(handle):
            wave[int(row["index"])] = float(row["err_unwrapped_lsb"])

    # Compare the detector's phase steps with the waveform's
    words = {}
    for index, row in enumerate(rows):
        m = fraction(row["code"])
        if m is not None:
            words[index] = 16 * (row["count_sample"] - (m >= 10)) + m
    checked = mismatches = 0
    for index in sorted(words):
        if index - 1 in words and index in wave and index - 1 in wave and row_time(rows, index) > writer["enabled_ns"] * 1e-9 + 150e-9:
            detector_step = wrap(words[index] - words[index - 1] - 256, 1024)
            wave_step = wave[index] - wave[index - 1]
            checked += 1
            if abs(detector_step - wave_step) > 1.5:
                mismatches += 1
                progress(f"reference {index}: detector step {detector_step}, waveform {wave_step:.2f} LSB")
    print(f"core_steps_checked = {checked}")
    print(f"core_count_errors = {mismatches}")

    # The first correction after closure must oppose the phase error
    closed = writer["closed_ns"] * 1e-9
    preset = None
    sign_ok = False
    for index, row in enumerate(rows):
        if row["time_s"] < closed:
            preset = row["fine"]
            continue
        if preset is not None and row["fine"] != preset:
            sample = index - 2
            errors = [2 * wrap(words[k] - writer["target"], 256) + 1 for k in range(sample - 1, sample + 1) if k in words]
            moved = row["fine"] - preset
            sign_ok = bool(errors) and all(error * moved < 0 for error in errors)
            print(f"core_first_error = {errors[-1] if errors else 0}")
            print(f"core_first_correction = {moved}")
            break
    print(f"core_sign_ok = {int(sign_ok)}")
    return checked >= window and mismatches == 0 and sign_ok


def row_time(rows, index):
    return rows[index]["time_s"]


def sampling_offset_lsb(run_dir, errors_csv):
    """Delay of the sampler's own sampling instant after ref_clock, in LSB

    A valid code pins the DCO phase at the sampling instant to one LSB,
    from p - target to p - target + 1, while the waveform gives the phase at
    ref_clock. The offset is the value that the most references agree with.
    """
    rows = read_reference_log(run_dir)
    target = writer_log(run_dir)["target"]
    measured = {}
    with open(run_dir / errors_csv) as handle:
        for row in csv.DictReader(handle):
            measured[int(row["index"])] = float(row["err_lsb"])
    pins = []
    for index, row in enumerate(rows):
        m = fraction(row["code"])
        if m is None or index not in measured:
            continue
        difference = wrap(16 * (row["count_sample"] - (m >= 10)) + m - int(target), 256)
        if abs(difference) <= 4:
            pins.append((difference - measured[index], difference + 1 - measured[index]))
    if len(pins) < 40:
        raise BenchError(f"only {len(pins)} references near lock to find the sampling instant")

    # Count the references each candidate offset agrees with
    candidates = [step / 100 for step in range(-300, 301)]
    agree = [sum(low <= offset < high for low, high in pins) for offset in candidates]
    best = max(agree)
    # References that disagree are detector errors, which the bench prints rather than hides
    if best < 0.8 * len(pins):
        raise BenchError(f"no sampling instant agrees with 80% of {len(pins)} references (best {best})")
    chosen = [offset for offset, count in zip(candidates, agree) if count == best]
    return (chosen[0] + chosen[-1]) / 2, len(pins), best


def first_acted_sample(rows, writer):
    """Index of the first sample the closed loop acts on: two edges before fine first moves"""
    closed = writer["closed_ns"] * 1e-9
    preset = None
    for index, row in enumerate(rows):
        if row["time_s"] < closed:
            preset = row["fine"]
        elif preset is not None and row["fine"] != preset:
            return index - 2
    raise BenchError("the fine code never moved after the loop closed")


def model_comparison(settle_dir, fit, scale):
    """Run the z-domain model from the settling run's first acted sample, and compare"""
    sys.path.insert(0, str(ROOT))
    from model import loop as model_loop

    rows = read_reference_log(settle_dir)
    first = first_acted_sample(rows, writer_log(settle_dir))
    measured = {}
    with open(settle_dir / "settle_errors.csv") as handle:
        for row in csv.DictReader(handle):
            measured[int(row["index"])] = float(row["err_unwrapped_lsb"])
    if first not in measured:
        raise BenchError(f"the settling run has no phase error at its first acted sample {first}")
    last = max(measured)
    run = model_loop.simulate(fit["f_code0_hz"], fit["gain_hz"], fit["lock_code"], last - first + 1,
                              scale=scale, start_error_lsb=measured[first])
    with open(settle_dir / "model_errors.csv", "w") as handle:
        handle.write("index,err_unwrapped_lsb\n")
        for index, error in zip(run.index, run.err_unwrapped_lsb):
            handle.write(f"{int(index) + first},{error:.6f}\n")
    print(f"model_first_ref = {first}")
    print(f"model_start_error_lsb = {measured[first]:.2f}")


def full_run(env, run_dir, fit, scale):
    full_dir = run_dir / "full"
    full_dir.mkdir(exist_ok=True)
    text, cpu = run_ngspice(full_dir, "core", core_deck(env, full_dir, fit, scale, full=True))
    print(f"full_cpu_s = {cpu:.0f}")
    result = measure_loop(full_dir, "core.dat", "core_errors.csv")
    print(f"full_locked = {result['locked']:.0f}")
    print(f"full_phase_err_max_lsb = {result['phase_err_max_lsb']:.3f}")
    print(f"full_freq_err_ppm = {result['freq_err_ppm']:.1f}")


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


def run_main(bench_main):
    """Run a bench's main; a BenchError is printed and ends the run with status 1"""
    try:
        bench_main()
    except BenchError as error:
        progress(f"error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    run_main(main)

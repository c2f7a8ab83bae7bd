"""Settling run of the loop bench: behavioural DCO, transistor sampler, the RTL"""
import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dco_point import TRAN_STEP  # noqa: E402
from loop_logs import (STEP_LSB, agreed_offset, fraction, measure_loop, phase_word, read_reference_log,  # noqa: E402
                       wrap, writer_log)
from measure.edges import edge_times  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from simulation import (BenchError, BRIDGES, REF_HZ, ROOT, bus, bus_msb, compile_cosim, cosim_model,  # noqa: E402
                        header, progress, reference_source, run_ngspice)

LOOP = ROOT / "benches/loop"
START_PHASE_LSB = 138.5
SETTLE_REFS = 150
SETUP_REFS = 22
TAP_LEAD_S = 61e-12
COUNT_DELAY_S = 150e-12
CARRY_DELAY_S = 400e-12

# The largest step stays below the shortest tap or phase pulse (about 720 ps at code 255), so
# no pulse can fall between two time points. Only the fine code and ring start pass through
# d_cosim, and both change on ref_clock edges, where the steps are short.
IDLE_STEP = "600p"
REF_START_NS = 5
REF_EDGE_S = REF_START_NS * 1e-9 + 150e-12
LSB_HZ = 16 * 16 * REF_HZ

# The ring starts one d_cosim delay and half a bridge ramp after its ref_clock edge
START_LAG_S = 21e-12

# Tolerances of the state comparison, in LSB of DCO phase about the sampling instant
CODE_TOLERANCE_LSB = 1.0
RACE_TOLERANCE_LSB = 2.0
OFFSET_SPAN_LSB = 3.0

WAVE = ["v(ref_clock)", "v(ref)", "v(dco_cycles)", "v(dco_fine)", "v(ring_start)"]


# Settling run: behavioural DCO and counter in ngspice, transistor sampler, the RTL
def settle_deck(env, run_dir, fit, scale):
    image = compile_cosim(run_dir, "settle_top",
                          [LOOP / "settle_top.sv", LOOP / "register_writer.sv", LOOP / "reference_log.sv"])
    refs = SETUP_REFS + SETTLE_REFS
    args = [f"+band={fit['band']}", f"+fine={fit['lock_code']}", f"+scale={scale}",
            f"+step={STEP_LSB}", "+settle_refs=4"]

    # Place the ring so that the edge after its start finds it at the start phase
    preset_hz = fit["f_code0_hz"] + fit["gain_hz"] * fit["lock_code"]
    cycles0 = (START_PHASE_LSB / 16 - preset_hz * (1 / REF_HZ - START_LAG_S)) % 64

    inputs = f"ref_clock {bus_msb('code', 16)} {bus_msb('count_early', 6)} {bus_msb('count_late', 6)} count3"
    digital = " ".join(f"d_{name}" for name in inputs.split())
    outputs = f"{bus_msb('d_fine', 8)} d_ring_start"
    # Skip devices whose terminals have not moved
    # Only the sampler is on transistors here, and it idles between its windows. On a 30-reference
    # slice at tt this took 27% less CPU, and every logged code and count matched a run without it
    # but one count capture at the ring's first edge, where the count is still racing the capture.
    lines = ["Loop settling run with a behavioural DCO", header(env, ["phase_sampler"]), ".options bypass=1",
             f".include {LOOP / 'behavioural_dco.spice'}", BRIDGES, reference_source(REF_START_NS),
             f"adigital_in [{inputs}] [{digital}] to_digital",
             f"aloop [{digital}] [{outputs}] null settle",
             cosim_model("settle", image, args),
             f"alogic_out [{outputs}] [{outputs.replace('d_', '')}] to_analog",
             f"xdco {bus('fine', 8)} ring_start {bus('phase', 16)} tap6 tap10 {bus('count', 6)} dco_cycles dco_fine",
             f"+ behavioural_dco f_code0={fit['f_code0_hz']:.9e} gain={fit['gain_hz']:.9e} cycles0={cycles0:.9f}",
             f"+ tap_lead={TAP_LEAD_S:.4e} count_delay={COUNT_DELAY_S:.4e} carry_delay={CARRY_DELAY_S:.4e}",
             f"+ first_edge={REF_EDGE_S:.6e} supply={{vdd}}"]

    # Drive the transistor sampler from the DCO's phases, taps and count
    lines += ["xsampler vddd vssd ref " + bus("phase", 16) + " tap6 tap10 " + bus("count", 6),
              "+ " + bus("code", 16) + " " + bus("count_early", 6) + " " + bus("count_late", 6) + " ref_clock phase_sampler",
              ".save " + " ".join(WAVE), f".tran {TRAN_STEP} {refs * 25 + REF_START_NS}n 0 {IDLE_STEP}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata settle.dat " + " ".join(WAVE), ".endc", ".end"]
    return "\n".join(lines)


def read_wave(run_dir):
    try:
        time, columns = read_wrdata(str(run_dir / "settle.dat"), WAVE)
    except (MeasureError, KeyError) as error:
        raise BenchError(f"settling run waveform: {error}") from None
    wave = {"time": time, "ref_clock": columns["v(ref_clock)"], "cycles": columns["v(dco_cycles)"],
            "fine": columns["v(dco_fine)"], "ring_start": columns["v(ring_start)"]}
    if np.any(np.diff(wave["cycles"]) < -1e-9):
        raise BenchError("the behavioural DCO's phase ran backwards")
    return wave


def dco_edge_times(time, cycles, fraction_lsb=2):
    """Times at which the DCO phase passes LSB fraction_lsb of a cycle, as rising edges of that phase"""
    offset = fraction_lsb / 16
    first = math.floor(cycles[0] - offset) + 1
    last = math.floor(cycles[-1] - offset)
    targets = np.arange(first, last + 1) + offset
    after = np.searchsorted(cycles, targets, side="left")
    before = after - 1
    return time[before] + (targets - cycles[before]) * (time[after] - time[before]) / (cycles[after] - cycles[before])


def read_controls(run_dir):
    path = run_dir / "controls.log"
    if not path.is_file():
        raise BenchError("controls.log missing: the logic did not log its ring start")
    controls = []
    with open(path) as handle:
        next(handle, None)
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            try:
                if len(fields) != 2 or fields[1] not in ("0", "1"):
                    raise ValueError
                controls.append((float(fields[0]), int(fields[1])))
            except ValueError:
                raise BenchError(f"controls.log:{number}: cannot read {line.strip()!r}") from None
    return controls


def bit_levels(theta_low, theta_high):
    """Code bits that one DCO phase span fixes: (mask of fixed bits, their levels)

    Phase k rises where the phase passes LSB k of a cycle and falls at LSB k + 8.
    """
    mask = level = 0
    middle = (theta_low + theta_high) / 2
    for k in range(16):
        if math.ceil((theta_low - k) / 8) <= math.floor((theta_high - k) / 8):
            continue
        mask |= 1 << k
        if (middle - k) % 16 < 8:
            level |= 1 << k
    return mask, level


def capture_values(theta_low, theta_high, tap):
    """Counts that the capture on a tap can hold for a DCO phase within the span"""
    lead_lsb = TAP_LEAD_S * LSB_HZ
    return {(math.floor((theta + lead_lsb - tap) / 16) + 1) % 64 for theta in (theta_low, theta_high)}


def state_mismatches(rows, controls, wave, vdd, offset_lsb):
    """Every disagreement between the logged references and the behavioural DCO, and the number checked

    Each reference is checked against the DCO at its sampling instant, offset_lsb
    after the ref_clock edge. Code bits and the phase word allow CODE_TOLERANCE_LSB
    of DCO phase either side for the flops' aperture, and the two count captures
    allow RACE_TOLERANCE_LSB for the race between the retiming flop and the phase flops.
    """
    time = wave["time"]
    if len(controls) != len(rows):
        raise BenchError(f"controls.log has {len(controls)} references, reference.log {len(rows)}")
    edges = edge_times(time, wave["ref_clock"], vdd=vdd)
    starts = edge_times(time, wave["ring_start"], vdd=vdd)
    start_s = starts[0] if len(starts) else math.inf
    delay_s = offset_lsb / LSB_HZ

    problems = []
    checked = 0
    for index, row in enumerate(rows):
        found = []
        logged_s, ring_start = controls[index]
        if abs(logged_s - row["time_s"]) > 1e-12:
            raise BenchError(f"controls.log reference {index} at {logged_s:.6e} s, reference.log at {row['time_s']:.6e} s")

        # Fine code and ring start the DCO saw, against what the logic drove
        fine = float(np.interp(row["time_s"], time, wave["fine"]))
        if abs(fine - round(fine)) > 0.05 or round(fine) != row["fine"]:
            found.append(f"fine {row['fine']} in the logic, {fine:.2f} at the DCO")
        running = float(np.interp(row["time_s"], time, wave["ring_start"])) > vdd / 2
        if running != bool(ring_start):
            found.append(f"ring_start {ring_start} in the logic, {int(running)} at the DCO")

        # Code against the DCO's phases at the sampling instant
        earlier = edges[edges < row["time_s"]]
        if len(earlier) == 0:
            raise BenchError(f"reference {index} at {row['time_s']:.6e} s has no ref_clock edge before it")
        sample_s = earlier[-1] + delay_s
        theta = 16 * float(np.interp(sample_s, time, wave["cycles"]))
        mask, level = bit_levels(theta - CODE_TOLERANCE_LSB, theta + CODE_TOLERANCE_LSB)
        if (row["code"] ^ level) & mask:
            found.append(f"code {row['code']:04x}, bits {mask:04x} of the DCO at {theta % 1024:.2f} LSB are {level:04x}")

        # Counts, once the ring has run through the tap window before this edge
        if start_s < earlier[-1] - 3e-9:
            for name, tap in (("count_early", 6), ("count_late", 10)):
                allowed = capture_values(theta - RACE_TOLERANCE_LSB, theta + RACE_TOLERANCE_LSB, tap)
                if row[name] not in allowed:
                    found.append(f"{name} {row[name]}, the DCO at {theta % 1024:.2f} LSB gives {sorted(allowed)}")
            word = phase_word(row)
            if word is not None and abs(wrap(word - math.floor(theta), 1024)) > CODE_TOLERANCE_LSB:
                found.append(f"phase word {word % 1024}, the DCO at {theta % 1024:.2f} LSB")
        checked += 1
        if found:
            problems.append(f"reference {index} at {row['time_s'] * 1e6:.3f} us: " + "; ".join(found))
    return problems, checked


def state_offset_lsb(rows, wave, vdd):
    """Sampling instant after ref_clock, in LSB, at which the most valid codes read the DCO's own LSB

    Each code must name exactly the LSB the DCO is in, so the offset is pinned
    far tighter than the comparison's tolerance, and a fault in a minority of
    references cannot move it. Without a running DCO and a valid code, it is zero.
    """
    time = wave["time"]
    edges = edge_times(time, wave["ref_clock"], vdd=vdd)
    starts = edge_times(time, wave["ring_start"], vdd=vdd)
    start_s = starts[0] if len(starts) else math.inf
    steps = round(OFFSET_SPAN_LSB / 0.05)
    candidates = np.arange(-steps, steps + 1) * 0.05
    agree = np.zeros(len(candidates), dtype=int)
    for row in rows:
        last = fraction(row["code"])
        earlier = edges[edges < row["time_s"]]
        if last is None or len(earlier) == 0 or earlier[-1] - 3e-9 < start_s:
            continue
        theta = 16 * np.interp(earlier[-1] + candidates / LSB_HZ, time, wave["cycles"])
        agree += np.floor(theta).astype(int) % 16 == last
    if not agree.any():
        return 0.0
    tied = candidates[agree == agree.max()]
    middle = (tied[0] + tied[-1]) / 2
    return float(tied[np.argmin(np.abs(tied - middle))])


def compare_dco_state(rows, controls, wave, vdd):
    """References that disagree with the behavioural DCO, the number checked, and the sampling offset"""
    offset = state_offset_lsb(rows, wave, vdd)
    problems, checked = state_mismatches(rows, controls, wave, vdd, offset)
    return problems, checked, offset


def check_dco_state(run_dir, vdd, wave=None):
    """Fail with a tool fault when a logged reference differs from the behavioural DCO's state"""
    if not (run_dir / "reference.log").is_file():
        raise BenchError("reference.log missing: the logic did not log its references")
    try:
        rows = read_reference_log(run_dir)
    except (ValueError, IndexError) as error:
        raise BenchError(f"reference.log cannot be read: {error}") from None
    if not rows:
        raise BenchError("reference.log holds no references")
    controls = read_controls(run_dir)
    wave = read_wave(run_dir) if wave is None else wave
    problems, checked, offset = compare_dco_state(rows, controls, wave, vdd)
    (run_dir / "state_mismatches.txt").write_text("".join(line + "\n" for line in problems))
    print(f"settle_state_offset_lsb = {offset:.2f}")
    print(f"settle_state_refs = {checked}")
    print(f"settle_state_mismatches = {len(problems)}")
    if problems:
        raise BenchError(f"tool fault: {len(problems)} of {checked} references differ from the behavioural "
                         f"DCO's state, first {problems[0]}")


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
        word = phase_word(row)
        if word is None or index not in measured:
            continue
        difference = wrap(word - int(target), 256)
        if abs(difference) <= 4:
            pins.append((difference - measured[index], difference + 1 - measured[index]))
    if len(pins) < 40:
        raise BenchError(f"only {len(pins)} references near lock to find the sampling instant")

    # Take the offset that the most references agree with
    # References that disagree are detector errors, which the bench prints rather than hides.
    offset, best, _ = agreed_offset(pins, 3)
    if best < 0.8 * len(pins):
        raise BenchError(f"no sampling instant agrees with 80% of {len(pins)} references (best {best})")
    return offset, len(pins), best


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


def run_settle(env, settle_dir, fit, scale):
    """Settling run, judged at the sampler's own sampling instant; True when it holds lock"""
    settle_dir.mkdir(exist_ok=True)
    _, cpu = run_ngspice(settle_dir, "settle", settle_deck(env, settle_dir, fit, scale))
    print(f"settle_cpu_s = {cpu:.0f}")

    # Check every reference against the DCO before judging the loop on it
    progress("settling run: comparing references with the behavioural DCO")
    wave = read_wave(settle_dir)
    edges = dco_edge_times(wave["time"], wave["cycles"])
    (settle_dir / "dco_edges.log").write_text("".join(f"{edge:.15e}\n" for edge in edges))
    check_dco_state(settle_dir, float(env["SIGNOFF_VDD"]), wave)

    # Find the sampler's own sampling instant, where the loop's phase error lives
    measure_loop(settle_dir, "settle.dat", "ref_clock_errors.csv", dco_edges="dco_edges.log")
    offset, pinned, agreeing = sampling_offset_lsb(settle_dir, "ref_clock_errors.csv")
    delay_s = offset / LSB_HZ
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
    return settle["locked"] == 1

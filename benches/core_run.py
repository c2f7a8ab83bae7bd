"""Transistor run of the loop bench: the whole pll_core with the RTL, started near lock"""
import csv
import re

import numpy as np

from dco_point import TRAN_STEP
from loop_logs import STEP_LSB, agreed_offset, fraction, measure_loop, phase_word, read_reference_log, wrap
from simulation import (BenchError, BRIDGES, REF_HZ, ROOT, bus_msb, compile_cosim, core_instance, cosim_model,
                        figures, header, output_loads, progress, reference_source, parked_ring, ring_start_source,
                        run_ngspice, supply_nodesets)

LOOP = ROOT / "benches/loop"
BLOCKS = ["ring_bias", "fine_dac", "dco_ring", "phase_sampler", "div16", "div2", "div4", "pll_core"]
CORE_REFS = 10
CORE_START_LSB = 4
SETTLE_REFS = 230
IDLE_STEP = "200p"
REF_NS = 1e9 / REF_HZ

HANDOVER_NS = 0.1
RING_START_NS = 0.2
DIVIDER_RELEASE_NS = 0.5
# The ring starts 30 ns before the first reference, so that vring's overshoot at the start has
# mostly decayed before the ring's period is measured for the placement (note "Ring on vring:
# the start's overshoot"). At 5 ns the ring slowed after the measurement and the placed
# reference found it a whole LSB off its plan at tt and ss_hot.
PROBE_REF_NS = 30.0
RING_SETTLE_NS = 4.0
RING_PERIODS = 8
PLACE_AT_NS = 20.0
LAST_CAPTURE_NS = 14.5
PLACED = 1

# The first reference's code is read this long after its ref_clock edge, once every flop has decided
PROBE_READ_NS = 5.0
FIT_TOLERANCE = 0.05

# The sampler's decision instant is looked for within this many LSB of ref_clock
SAMPLING_SPAN_LSB = 8
LSB_S = 1 / (256 * REF_HZ)

# vring may move by at most this much over the checked references (design review DR-38)
VRING_DEPARTURE_V = 2e-3
VRING_GRID_S = 10e-12

# The measured response may differ from the fitted gain by the DAC's settling and the
# fit's error, but not by a factor of two, and never in sign
RESPONSE_MIN = 0.5
RESPONSE_MAX = 2.0


def settings(prefix):
    return f"{bus_msb(prefix + 'band', 4)} {bus_msb(prefix + 'fine', 8)}"


def core_deck(env, run_dir, fit, scale, offset_lsb, stop_ns):
    image = compile_cosim(run_dir, "core_top",
                          [LOOP / "core_top.sv", LOOP / "core_preset.sv", LOOP / "reference_log.sv"])
    args = [f"+band={fit['band']}", f"+fine={fit['lock_code']}", f"+scale={scale}", f"+offset={offset_lsb}"]
    inputs = f"ref_clock {bus_msb('code', 16)} {bus_msb('count_early', 6)} {bus_msb('count_late', 6)} count3"
    digital = " ".join(f"d_{node}" for node in inputs.split())
    lines = ["Loop transistor run", header(env, BLOCKS), BRIDGES, reference_source(PROBE_REF_NS),
             core_instance(), output_loads(),
             f"adigital_in [{inputs}] [{digital}] to_digital",
             f"aloop [{digital}] [{settings('d_')}] null control",
             cosim_model("control", image, args),
             f"alogic_out [{settings('d_')}] [{settings('logic_')}] to_analog"]

    # Hold band and fine at their preset levels until the logic drives them
    # d_cosim gives zero on every output at the operating point, and a DAC that starts from
    # code 0 kicks nbias for about 0.4 us, so the deck holds the preset through it.
    preset = {f"band{bit}": fit["band"] >> bit & 1 for bit in range(4)}
    preset.update({f"fine{bit}": fit["lock_code"] >> bit & 1 for bit in range(8)})
    for node, level in preset.items():
        high = "{vdd}" if level else "0"
        lines += [f"bhold_{node} {node}_held 0 v = time < {HANDOVER_NS}e-9 ? {high} : v(logic_{node})",
                  f"x{node}_buffer {node}_held vssd vssd vddd vddd {node} sky130_fd_sc_hd__buf_2"]

    # Start the ring and release the divider from the deck
    # The preset sequencer holds the same levels, and a fixed start keeps the ring's phase
    # independent of the logic.
    lines += ["vbias_enable_in bias_enable_in 0 0",
              "xbias_enable bias_enable_in vssd vssd vddd vddd bias_enable sky130_fd_sc_hd__inv_2",
              ring_start_source(RING_START_NS), parked_ring("xcore.", loose=()), supply_nodesets("xcore."),
              "xring_start ring_start_in vssd vssd vddd vddd ring_start sky130_fd_sc_hd__inv_2",
              f"vdivider_in divider_in 0 pwl(0 {{vdd}} {DIVIDER_RELEASE_NS}n {{vdd}} {DIVIDER_RELEASE_NS + 0.05:g}n 0)",
              "xdivider_release divider_in vssd vssd vddd vddd divider_reset_n sky130_fd_sc_hd__inv_2",
              f".save v(ref_clock) v(phase2) v(xcore.vring) {' '.join(f'v(code{bit})' for bit in range(16))}",
              f".tran {TRAN_STEP} {stop_ns:.3f}n 0 {IDLE_STEP}"]
    lines += placement_control(env, offset_lsb)
    lines.append(".end")
    return "\n".join(lines)


def placement_control(env, offset_lsb):
    """Run to the first reference, then move the later ones so the sampler decides offset_lsb past phase 2

    The first reference gives the delay from the source to ref_clock, the ring's period
    over eight cycles, and the sampler's own decision instant. Its code puts the ring
    within one LSB at that instant, and phase 2's edges give the ring's phase at
    ref_clock, so the instant is taken as the middle of that LSB. The source's delay is
    altered while it is low, so the first period of the reference is longer or shorter
    by up to half a DCO period.
    """
    threshold = float(env["SIGNOFF_VDD"]) / 2
    fields = re.search(r"pulse\(([^)]*)\)", reference_source(PROBE_REF_NS)).group(1).split()
    fields = [field.replace("{vdd}", env["SIGNOFF_VDD"]) for field in fields]
    fields[2] = "$&ref_delay"
    ring_from = PROBE_REF_NS + RING_SETTLE_NS
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"stop when time > {PROBE_REF_NS + PLACE_AT_NS}n", "run",
             f"meas tran clock_rise when v(ref_clock)={threshold} rise=1",
             f"meas tran ring_first when v(phase2)={threshold} rise=1 td={ring_from}n",
             f"meas tran ring_last when v(phase2)={threshold} rise={RING_PERIODS + 1} td={ring_from}n",
             f"let ring_period = (ring_last - ring_first) / {RING_PERIODS}"]

    # Read the first reference's code and find its boundary
    lines.append(f"let probe_read = clock_rise + {PROBE_READ_NS}e-9")
    lines += [f"meas tran probe_level{bit} find v(code{bit}) at=$&probe_read" for bit in range(16)]
    lines += [f"let probe_bit{bit} = probe_level{bit} gt {threshold}" for bit in range(16)]
    ends = [f"probe_bit{bit} * (1 - probe_bit{(bit + 1) % 16})" for bit in range(16)]
    lines += ["let probe_ends = " + " + ".join(ends),
              "let probe_last = " + " + ".join(f"{bit} * {end}" for bit, end in enumerate(ends))]

    # Phase 2's phase at the first ref_clock edge
    lines += [f"meas tran probe_rise when v(phase2)={threshold} rise=1 td=$&clock_rise",
              f"meas tran probe_next when v(phase2)={threshold} rise=2 td=$&clock_rise",
              "let probe_phase = 16 * (1 - (probe_rise - clock_rise) / (probe_next - probe_rise))",
              "let probe_lag = probe_last - 1.5 - probe_phase",
              "let probe_offset = probe_lag - 16 * floor(probe_lag / 16 + 0.5)",
              "print probe_ends probe_last probe_phase probe_offset"]

    # Stop here without a single boundary, since nothing can be placed
    lines += ["if probe_ends <> 1", "echo placement: the first reference has no single boundary", "quit", "end"]

    # Move the second reference
    lines += [f"let lead = ({offset_lsb} - probe_offset) / 16 * ring_period",
              f"let clock_next = clock_rise + {REF_NS}e-9",
              "let turns = floor((clock_next - ring_last - lead) / ring_period + 0.5)",
              "let ref_shift = ring_last + lead + turns * ring_period - clock_next",
              f"let ref_delay = {PROBE_REF_NS}e-9 + ref_shift",
              f"alter @vref[pulse] = [ {' '.join(fields)} ]",
              "print clock_rise ring_period ref_shift",
              "delete all", "resume",
              "wrdata core.dat v(ref_clock) v(phase2)", "wrdata vring.dat v(xcore.vring)", ".endc"]
    return lines


def placement(fit, log_text):
    values = figures(log_text)
    if "probe_ends" in values and values["probe_ends"] != 1:
        raise BenchError(f"the first reference's code has {values['probe_ends']:.0f} boundaries, "
                         "so the sampler's decision instant is unknown and nothing was placed")
    names = ("clock_rise", "ring_period", "ref_shift", "probe_last", "probe_phase", "probe_offset")
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the run did not place its references ({', '.join(missing)} missing)")
    period = values["ring_period"]
    expected = 1 / (fit["f_code0_hz"] + fit["gain_hz"] * fit["lock_code"])
    print(f"core_start_period_ps = {period * 1e12:.1f}")
    print(f"core_start_fit_err_pct = {100 * (expected / period - 1):.2f}")
    print(f"core_ref_clock_delay_ps = {(values['clock_rise'] - PROBE_REF_NS * 1e-9) * 1e12:.1f}")
    print(f"core_ref_shift_ps = {values['ref_shift'] * 1e12:.1f}")
    print(f"core_probe_fraction = {values['probe_last']:.0f}")
    print(f"core_probe_phase_lsb = {values['probe_phase']:.2f}")
    print(f"core_probe_offset_lsb = {values['probe_offset']:.2f}")
    if abs(period / expected - 1) > FIT_TOLERANCE:
        raise BenchError(f"the ring ran at {period * 1e12:.1f} ps, the fit gives {expected * 1e12:.1f} ps")


def sampling_offset(run_dir, window):
    """The sampler's decision instant after ref_clock in this run, in LSB, found as in the settling run

    A valid code puts the ring at the decision within LSB m of the code, m - 2
    past phase 2's rise, and the waveform gives its phase at ref_clock. The offset
    is the one that the most references hold. Returns it with the spread of the
    offsets they all hold, the references pinned and those that agree.
    """
    rows = read_reference_log(run_dir)
    measured = {}
    with open(run_dir / "core_errors.csv") as handle:
        for row in csv.DictReader(handle):
            measured[int(row["index"])] = float(row["err_lsb"])
    pins = []
    for index, row in enumerate(rows):
        last = fraction(row["code"])
        if last is None or index not in measured:
            continue
        low = wrap(last - 2 - measured[index], 16)
        pins.append((low, low + 1))
    if len(pins) < window:
        raise BenchError(f"only {len(pins)} valid codes to find the sampling instant, {window} needed")
    offset, agreeing, spread = agreed_offset(pins, SAMPLING_SPAN_LSB)
    if agreeing < 0.8 * len(pins):
        raise BenchError(f"no sampling instant agrees with 80% of {len(pins)} references (best {agreeing})")
    return offset, spread, len(pins), agreeing


def preset_log(run_dir):
    values = figures((run_dir / "preset.log").read_text())
    if values.get("code_invalid"):
        raise BenchError("the placed reference gave an invalid code, so the preset set no target")
    for name in ("fine", "phase_word", "target", "closed_ns"):
        if name not in values:
            raise BenchError(f"the preset did not close the loop ({name} missing)")
    return values


def judge_core(run_dir, window, fit):
    rows = read_reference_log(run_dir)
    preset = preset_log(run_dir)
    unwrapped = {}
    wrapped = {}
    with open(run_dir / "core_errors.csv") as handle:
        for row in csv.DictReader(handle):
            unwrapped[int(row["index"])] = float(row["err_unwrapped_lsb"])
            wrapped[int(row["index"])] = float(row["err_lsb"])
    words = {index: phase_word(row) for index, row in enumerate(rows)}
    words = {index: word for index, word in words.items() if word is not None}
    target = int(preset["target"])

    def error(index):
        return 2 * wrap(words[index] - target, 256) + 1

    # Check where the placed reference found the ring
    start_error = error(PLACED) if PLACED in words else 0
    start_ok = 2 * CORE_START_LSB - 1 <= abs(start_error) <= 2 * CORE_START_LSB + 1
    print(f"core_start_error = {start_error}")
    if PLACED in wrapped:
        print(f"core_start_phase_lsb = {wrapped[PLACED]:.2f}")
    if not start_ok:
        progress(f"placed reference: error {start_error}, the ring is not {CORE_START_LSB - 1} to "
                 f"{CORE_START_LSB} LSB from the target")

    # Compare the detector's phase steps with the waveform's
    checked = mismatches = 0
    for index in sorted(words):
        if index - 1 in words and index in unwrapped and index - 1 in unwrapped:
            detector_step = wrap(words[index] - words[index - 1] - 256, 1024)
            wave_step = unwrapped[index] - unwrapped[index - 1]
            checked += 1
            if abs(detector_step - wave_step) > 1.5:
                mismatches += 1
                progress(f"reference {index}: detector step {detector_step}, waveform {wave_step:.2f} LSB")
    print(f"core_steps_checked = {checked}")
    print(f"core_count_errors = {mismatches}")

    # The first correction must oppose the error it acted on, two references earlier
    sign_ok = response_ok = False
    moved = acted = 0
    for index, row in enumerate(rows):
        if row["fine"] != preset["fine"]:
            moved = row["fine"] - int(preset["fine"])
            acted = error(index - 2) if index - 2 in words else 0
            sign_ok = index - 2 >= PLACED and acted * moved < 0
            break
    if moved == 0:
        progress("the fine code never moved")
    print(f"core_first_error = {acted}")
    print(f"core_first_correction = {moved}")
    print(f"core_sign_ok = {int(sign_ok)}")

    # The ring's phase step each reference must follow the fine code with the DCO's own gain
    # This is what shows the DCO's tuning sign, which the code's move alone does not. The
    # logic moves fine just after a reference and the DAC takes about a reference to settle,
    # so the code over the step from reference k to k + 1 is the mean of those logged at
    # k - 1 and k. The proportional term's decay cannot pass for a response this way.
    steps = [(rows[index]["fine"] + rows[index - 1]["fine"]) / 2 for index in range(PLACED + 1, len(rows))
             if index in unwrapped and index + 1 in unwrapped]
    rises = [unwrapped[index + 1] - unwrapped[index] for index in range(PLACED + 1, len(rows))
             if index in unwrapped and index + 1 in unwrapped]
    expected = 16 * fit["gain_hz"] / REF_HZ
    if len(steps) >= 4 and max(steps) - min(steps) >= 2:
        slope = float(np.polyfit(steps, rises, 1)[0])
        response_ok = RESPONSE_MIN <= slope / expected <= RESPONSE_MAX
        print(f"core_response_lsb_per_code = {slope:.4f}")
        print(f"core_response_fit_lsb_per_code = {expected:.4f}")
    else:
        progress(f"the fine code spanned {max(steps, default=0) - min(steps, default=0):.1f} codes over "
                 f"{len(steps)} steps, too few to show the DCO's response")
    print(f"core_response_ok = {int(response_ok)}")

    # vring must hold still while the references are checked
    departure = vring_departure(run_dir, rows[PLACED]["time_s"])
    print(f"core_vring_departure_mv = {departure * 1e3:.3f}")
    vring_ok = departure <= VRING_DEPARTURE_V
    if not vring_ok:
        progress(f"vring moved {departure * 1e3:.2f} mV over the checked references")
    return checked >= window and mismatches == 0 and start_ok and sign_ok and response_ok and vring_ok


def vring_departure(run_dir, from_s):
    """Largest move of vring's mean over a DCO period from its mean after the placed reference

    The ring's own ripple at 640 MHz repeats every cycle and moves no phase from one reference
    to the next, so vring is averaged over one period before its departure is taken.
    """
    try:
        table = np.loadtxt(run_dir / "vring.dat", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"vring.dat: {error}")
    if table.shape[1] != 2:
        raise BenchError(f"vring.dat has {table.shape[1]} columns, not time and vring")
    time, values = table[:, 0], table[:, 1]
    window = time >= from_s
    if window.sum() < 10:
        raise BenchError(f"vring.dat holds {window.sum()} points after {from_s * 1e9:.1f} ns")

    # Average over one DCO period on a uniform grid
    grid = np.arange(from_s, time[-1], VRING_GRID_S)
    uniform = np.interp(grid, time, values)
    span = max(1, round(1 / (16 * REF_HZ) / VRING_GRID_S))
    if len(uniform) <= span:
        raise BenchError(f"vring.dat spans less than a DCO period after {from_s * 1e9:.1f} ns")
    held = np.convolve(uniform, np.ones(span) / span, mode="valid")
    return float(np.max(np.abs(held - held.mean())))


def full_run(env, run_dir, fit, scale):
    full_dir = run_dir / "full"
    full_dir.mkdir(exist_ok=True)
    stop_ns = PROBE_REF_NS + (SETTLE_REFS + 1) * REF_NS + LAST_CAPTURE_NS
    text, cpu = run_ngspice(full_dir, "core", core_deck(env, full_dir, fit, scale, STEP_LSB, stop_ns))
    print(f"full_cpu_s = {cpu:.0f}")
    placement(fit, text)
    result = measure_loop(full_dir, "core.dat", "core_errors.csv")
    print(f"full_locked = {result['locked']:.0f}")
    print(f"full_phase_err_max_lsb = {result['phase_err_max_lsb']:.3f}")
    print(f"full_freq_err_ppm = {result['freq_err_ppm']:.1f}")


def run_core(env, core_dir, fit, scale):
    """Transistor run near lock; True when the start, the count and the first correction are right"""
    core_dir.mkdir(exist_ok=True)
    stop_ns = PROBE_REF_NS + CORE_REFS * REF_NS + LAST_CAPTURE_NS
    text, cpu = run_ngspice(core_dir, "core", core_deck(env, core_dir, fit, scale, CORE_START_LSB, stop_ns))
    print(f"core_cpu_s = {cpu:.0f}")
    placement(fit, text)
    measure_loop(core_dir, "core.dat", "core_errors.csv", window=CORE_REFS)

    # Where the sampler decided over the whole run
    offset, spread, pinned, agreeing = sampling_offset(core_dir, CORE_REFS)
    print(f"core_sampling_offset_lsb = {offset:.2f}")
    print(f"core_sampling_offset_ps = {offset * LSB_S * 1e12:.1f}")
    print(f"core_sampling_spread_lsb = {spread:.2f}")
    print(f"core_sampling_refs_pinned = {pinned}")
    print(f"core_sampling_refs_agreeing = {agreeing}")
    return judge_core(core_dir, CORE_REFS, fit)

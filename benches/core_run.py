"""Transistor run of the loop bench: the whole pll_core with the RTL, started near lock"""
import csv

from dco_point import TRAN_STEP
from loop_logs import STEP_LSB, measure_loop, phase_word, read_reference_log, wrap, writer_log
from simulation import (BRIDGES, ROOT, bus_msb, compile_cosim, core_instance, cosim_model, header,
                        output_loads, progress, reference_source, run_ngspice)

LOOP = ROOT / "benches/loop"
CORE_REFS = 10
CORE_STEP_LSB = 4
SETTLE_REFS = 230
IDLE_STEP = "200p"
BLOCKS = ["fine_dac", "dco_ring", "phase_sampler", "div16", "div2", "div4", "pll_core"]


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
             f"adigital_in [ref_clock {bus_msb('code', 16)} {bus_msb('count_early', 6)} {bus_msb('count_late', 6)} count3]"
             f" [d_ref_clock {bus_msb('d_code', 16)} {bus_msb('d_count_early', 6)} {bus_msb('d_count_late', 6)} d_count3] to_digital",
             f"aloop [d_ref_clock {bus_msb('d_code', 16)} {bus_msb('d_count_early', 6)} {bus_msb('d_count_late', 6)} d_count3]"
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
        word = phase_word(row)
        if word is not None:
            words[index] = word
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


def full_run(env, run_dir, fit, scale):
    full_dir = run_dir / "full"
    full_dir.mkdir(exist_ok=True)
    text, cpu = run_ngspice(full_dir, "core", core_deck(env, full_dir, fit, scale, full=True))
    print(f"full_cpu_s = {cpu:.0f}")
    result = measure_loop(full_dir, "core.dat", "core_errors.csv")
    print(f"full_locked = {result['locked']:.0f}")
    print(f"full_phase_err_max_lsb = {result['phase_err_max_lsb']:.3f}")
    print(f"full_freq_err_ppm = {result['freq_err_ppm']:.1f}")


def run_core(env, core_dir, fit, scale):
    """Transistor run near lock; True when the count and the first correction are right"""
    core_dir.mkdir(exist_ok=True)
    _, cpu = run_ngspice(core_dir, "core", core_deck(env, core_dir, fit, scale))
    print(f"core_cpu_s = {cpu:.0f}")
    measure_loop(core_dir, "core.dat", "core_errors.csv", window=CORE_REFS)
    return judge_core(core_dir, CORE_REFS)

"""Settling run of the loop bench: behavioural DCO, transistor sampler, the RTL"""
import csv
import sys

from dco_point import TRAN_STEP
from loop_logs import STEP_LSB, measure_loop, phase_word, read_reference_log, wrap, writer_log
from simulation import (BenchError, BRIDGES, REF_HZ, ROOT, bus, bus_msb, compile_cosim, cosim_model, header,
                        reference_source, run_ngspice)

LOOP = ROOT / "benches/loop"
START_PHASE_LSB = 138.5
SETTLE_REFS = 150
TAP_LEAD_S = 61e-12
IDLE_STEP = "200p"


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
             f"adigital_in [ref_clock {bus_msb('code', 16)} {bus_msb('count_early', 6)} {bus_msb('count_late', 6)}]"
             f" [d_ref_clock {bus_msb('d_code', 16)} {bus_msb('d_count_early', 6)} {bus_msb('d_count_late', 6)}] to_digital",
             f"aloop [d_ref_clock {bus_msb('d_code', 16)} {bus_msb('d_count_early', 6)} {bus_msb('d_count_late', 6)}]"
             f" [{bus_msb('d_ring', 16)} d_tap6 d_tap10 {bus_msb('d_count', 6)}] null settle",
             cosim_model("settle", image, args),
             f"aring [{bus_msb('d_ring', 16)} d_tap6 d_tap10] [{bus_msb('phase', 16)} tap6 tap10] phase_edge",
             f"acount [{bus_msb('d_count', 6)}] [{bus_msb('count', 6)}] to_analog"]

    # The stand-in stands for the ring and its buffers, so its phases drive the sampler
    lines += ["xsampler vddd vssd ref " + bus("phase", 16) + " tap6 tap10 " + bus("count", 6),
              "+ " + bus("code", 16) + " " + bus("count_early", 6) + " " + bus("count_late", 6) + " ref_clock phase_sampler",
              ".save v(ref_clock) v(ref)", f".tran {TRAN_STEP} {refs * 25 + 5}n 0 {IDLE_STEP}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata settle.dat v(ref_clock) v(ref)", ".endc", ".end"]
    return "\n".join(lines)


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


def run_settle(env, settle_dir, fit, scale):
    """Settling run, judged at the sampler's own sampling instant; True when it holds lock"""
    settle_dir.mkdir(exist_ok=True)
    _, cpu = run_ngspice(settle_dir, "settle", settle_deck(env, settle_dir, fit, scale))
    print(f"settle_cpu_s = {cpu:.0f}")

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
    return settle["locked"] == 1

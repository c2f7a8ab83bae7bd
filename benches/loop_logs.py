"""Logs of the loop bench's runs: register writer, reference log, phase errors"""
import os
import subprocess
import sys

from simulation import BenchError, ROOT, figures

STEP_LSB = 24
# First fraction on which tdc_decode takes the tap 6 capture
SWITCH_FRACTION = 8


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


def agreed_offset(pins, span_lsb):
    """Offset that the most pins (low, high) hold, in steps of 0.01 LSB within span_lsb of zero

    Returns the middle of the offsets tied for the most pins, that number of pins,
    and the width of the tied range.
    """
    steps = round(span_lsb * 100)
    candidates = [step / 100 for step in range(-steps, steps + 1)]
    agree = [sum(low <= offset < high for low, high in pins) for offset in candidates]
    best = max(agree)
    chosen = [offset for offset, count in zip(candidates, agree) if count == best]
    return (chosen[0] + chosen[-1]) / 2, best, chosen[-1] - chosen[0]


def read_reference_log(run_dir):
    rows = []
    with open(run_dir / "reference.log") as handle:
        next(handle)
        for line in handle:
            fields = line.split()
            rows.append({"time_s": float(fields[0]), "code": int(fields[1], 16),
                         "count_early": int(fields[2]), "count_late": int(fields[3]), "fine": int(fields[4])})
    return rows


def fraction(code):
    """Last phase high before ref, and whether the thermometer code is whole"""
    bits = [code >> k & 1 for k in range(16)]
    ends = [k for k in range(16) if bits[k] and not bits[(k + 1) % 16]]
    if len(ends) != 1:
        return None
    return ends[0]


def wrap(value, span):
    return (value + span // 2) % span - span // 2


def capture_in_use(m):
    """The count capture the logic takes at fraction m, early (tap 6) or late (tap 10)"""
    return "early" if m >= SWITCH_FRACTION else "late"


def phase_word(row):
    """Phase word of one reference as the logic forms it, or None for an invalid code

    The tap 6 capture is one count high wherever the logic uses it.
    """
    m = fraction(row["code"])
    if m is None:
        return None
    count = row["count_early"] - 1 if capture_in_use(m) == "early" else row["count_late"]
    return 16 * count + m

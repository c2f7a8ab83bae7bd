#!/usr/bin/env python3
"""Divider bench"""
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulation  # noqa: E402
import run_block  # noqa: E402

DECK = simulation.ROOT / "benches/divider.sp"
RESULT = re.compile(r"^RESULT (.*)$", re.M)
PIN = re.compile(r"^Cpin_\w+ count\d 0 ([0-9.]+)f$", re.M)
BITS = 6
PINS_PER_BIT = 2
FAST_DATA = "count_1400"
# A bit that toggles two periods or more after its edge has fallen a whole count behind
LATENCY_PERIODS = 2
# The final count is read at the end of the data, which must reach this far past the last edge
SETTLED_AFTER_S = 2e-9


def deck_text(env):
    """The block deck with the corner's models and the leaf netlists signoff gives"""
    text = DECK.read_text()
    text, headers = re.subn(r"^\.include build/dev/header_\w+\.spice$", f".include {env['SIGNOFF_HEADER']}",
                            text, flags=re.M)
    text, cells = re.subn(r"^\.include build/netlist/\w+\.spice\n", "", text, flags=re.M)
    if headers != 1 or cells == 0:
        raise simulation.BenchError(f"{DECK.name}: expected one header include and the leaf netlist includes")
    text = text.replace(f".include {env['SIGNOFF_HEADER']}",
                        f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}")
    text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    text = re.sub(r"^(\.include\s+)(spice/\S+)$", lambda m: f"{m.group(1)}{simulation.ROOT / m.group(2)}", text, flags=re.M)
    return text


def pin_stand_in_f(text):
    """Smallest capacitor standing in for a count flop's D pin"""
    values = [float(value) * 1e-15 for value in PIN.findall(text)]
    if len(values) != BITS * PINS_PER_BIT:
        raise simulation.BenchError(f"{DECK.name}: expected {BITS * PINS_PER_BIT} flop pin capacitors, "
                                    f"found {len(values)}")
    return min(values)


def results(text):
    """Name and value pairs of the deck's RESULT lines"""
    values = {}
    for line in RESULT.findall(text):
        words = line.replace(",", "").split()
        for name, value in zip(words, words[1:]):
            try:
                values[name] = float(value)
            except ValueError:
                continue
    return values


def read_waveforms(path):
    """Time, tap0 and count[5:0] columns of a wrdata file"""
    if not path.is_file():
        raise simulation.BenchError(f"no data file {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise simulation.BenchError(f"{path.name} holds no waveforms")
    names = lines[0].split()
    wanted = ["time", "v(tap0)"] + [f"v(count{bit})" for bit in range(BITS)]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise simulation.BenchError(f"{path.name} has no column {', '.join(missing)}")
    columns = [names.index(name) for name in wanted]
    table = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            if len(words) != len(names):
                raise ValueError
            row = [float(words[column]) for column in columns]
        except ValueError:
            raise simulation.BenchError(f"{path.name} line {number} does not parse: {line.strip()[:60]}")
        table.append(row)
    times = [row[0] for row in table]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise simulation.BenchError(f"{path.name}: time does not increase")
    tap = [row[1] for row in table]
    bits = [[row[2 + bit] for row in table] for bit in range(BITS)]
    return times, tap, bits


def crossings(times, values, level):
    """Interpolated times at which values cross level, each with True for a rise"""
    found = []
    for k in range(1, len(values)):
        before, after = values[k - 1] - level, values[k] - level
        if (before < 0) != (after < 0):
            time = times[k - 1] + (times[k] - times[k - 1]) * before / (before - after)
            found.append((time, after >= 0))
    return found


def count_check(times, tap, bits, level):
    """Check that every count bit toggles on exactly the edges where the count carries into it

    The j-th crossing of bit i belongs to counted edge j * 2**i. It must come after
    that edge and less than LATENCY_PERIODS clock periods later. The count left
    after the clock stops must equal the number of edges counted, modulo 64.
    """
    edges = [time for time, rising in crossings(times, tap, level) if rising]
    if len(edges) < 2:
        raise simulation.BenchError("tap0 has fewer than two rising edges")
    if times[-1] - edges[-1] < SETTLED_AFTER_S:
        raise simulation.BenchError("the data ends too soon after the last tap0 edge to read the count settled")
    period = statistics.median(later - earlier for earlier, later in zip(edges, edges[1:]))

    # Find the edge that made the count 1
    first_rise = next((time for time, rising in crossings(times, bits[0], level) if rising), None)
    before = [index for index, edge in enumerate(edges) if edge < first_rise] if first_rise is not None else []
    if not before:
        return {"errors": len(edges), "counted": 0, "first_edge": None, "final": None,
                "latency_s": None, "wrong": [], "period_s": period}
    start = before[-1]
    counted = edges[start:]
    total = len(counted)

    # Match each bit's crossings with the edges that should toggle it
    wrong = set()
    extra = 0
    latency_worst = 0.0
    for bit, values in enumerate(bits):
        toggles = [time for time, _ in crossings(times, values, level)]
        due = [number for number in range(1, total + 1) if number % (1 << bit) == 0]
        extra += max(0, len(toggles) - len(due))
        for index, number in enumerate(due):
            if index >= len(toggles):
                wrong.add(number)
                continue
            latency = toggles[index] - counted[number - 1]
            if 0 < latency < LATENCY_PERIODS * period:
                latency_worst = max(latency_worst, latency)
            else:
                wrong.add(number)

    # Read the count after the clock has stopped
    final = sum(1 << bit for bit, values in enumerate(bits) if values[-1] > level)
    final_wrong = final != total % 64
    return {"errors": len(wrong) + extra + int(final_wrong), "counted": total, "first_edge": start + 1,
            "final": final, "latency_s": latency_worst, "wrong": sorted(wrong), "period_s": period}


def run_deck(env, run_dir, sweep):
    """Run the deck once in run_dir and return its log"""
    init = run_block.SPICEINIT + ("set divider_sweep\n" if sweep else "")
    (run_dir / ".spiceinit").write_text(init)
    for stale in run_dir.glob("count_*"):
        stale.unlink()
    text = deck_text(env)
    (run_dir / "divider.cir").write_text(text)
    simulation.progress("ngspice divider.cir" + (", clock sweep" if sweep else ""))
    with open(run_dir / "divider.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "divider.cir"], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    log_text = (run_dir / "divider.log").read_text()
    fatal = [line for line in log_text.splitlines()
             if simulation.FATAL.search(line) and not line.startswith("Warning")]
    if status != 0 or fatal:
        raise simulation.BenchError(f"divider.cir: ngspice failed: {'; '.join(fatal[:3]) or status}")
    return text, log_text


def checked_run(run_dir, name, edges, level):
    """Count check on one data file, which must hold the number of edges the deck ran"""
    times, tap, bits = read_waveforms(run_dir / name)
    found = sum(1 for _, rising in crossings(times, tap, level) if rising)
    if found != edges:
        raise simulation.BenchError(f"{name}: tap0 gave {found} rising edges of {edges}")
    check = count_check(times, tap, bits, level)
    for number in check["wrong"][:5]:
        simulation.progress(f"{name}: counted edge {number} toggled a bit wrong")
    return check


def signoff_run(env, run_dir):
    deck, log = run_deck(env, run_dir, sweep=False)
    values = results(log)
    needed = ["bad_sequence", "bad_sample_1p1ns", "bad_align", "settle_low_s", "settle_high_s", "wraps",
              "clock_low", "clock_high", "fast_edges"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise simulation.BenchError(f"divider.log has no {', '.join(missing)}")
    if values["wraps"] < 1:
        raise simulation.BenchError("the count never wrapped, so count[5:4] was not timed across its carry")

    # Check the capacitors standing in for the count flops
    pin_f = max(values["clock_low"], values["clock_high"])
    stand_in_f = pin_stand_in_f(deck)
    if not 0 < pin_f <= stand_in_f:
        raise simulation.BenchError(f"a kit dfxtp_1 D pin draws {pin_f * 1e15:.2f} fF, and the deck gives it "
                                    f"{stand_in_f * 1e15:.2f} fF")

    settle_ns = 1e9 * max(values["settle_low_s"], values["settle_high_s"])
    errors = values["bad_sequence"] + values["bad_sample_1p1ns"] + values["bad_align"]
    fast = checked_run(run_dir, FAST_DATA, int(values["fast_edges"]), simulation.half_supply())
    simulation.progress(f"1400 MHz: {fast['counted']} edges counted from edge {fast['first_edge']}, "
                        f"final count {fast['final']}")
    print(f"flop_pin_ff = {pin_f * 1e15:.2f}")
    print(f"count_settle_low_ns = {1e9 * values['settle_low_s']:.3f}")
    print(f"count_settle_high_ns = {1e9 * values['settle_high_s']:.3f}")
    print(f"count_settle_ns = {settle_ns:.3f}")
    print(f"count_errors = {errors:.0f}")
    if fast["latency_s"] is not None:
        print(f"count_latency_1400mhz_ns = {1e9 * fast['latency_s']:.3f}")
    print(f"count_errors_1400mhz = {fast['errors']}")


def sweep_run(env, run_dir):
    _, log = run_deck(env, run_dir, sweep=True)
    points = re.findall(r"^RESULT sweep_point (\d+) edges (\d+)$", log, re.M)
    if not points:
        raise simulation.BenchError("divider.log has no sweep points")
    highest = None
    failing = None
    for mhz, edges in points:
        check = checked_run(run_dir, f"count_{mhz}", int(edges), simulation.half_supply())
        verdict = "pass" if check["errors"] == 0 else "fail"
        latency = "none" if check["latency_s"] is None else f"{1e9 * check['latency_s']:.3f} ns"
        print(f"clock {mhz} MHz: {check['counted']} edges counted, {check['errors']} errors, "
              f"worst bit latency {latency}, {verdict}")
        if check["errors"] == 0 and failing is None:
            highest = int(mhz)
        elif check["errors"] != 0 and failing is None:
            failing = int(mhz)
    print(f"count_max_mhz = {highest or 0}")
    if failing is None:
        print(f"no failure up to {points[-1][0]} MHz, the end of the sweep")
    else:
        print(f"count_first_failing_mhz = {failing}")


def main():
    env = simulation.environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    sweep = bool(os.environ.get("DIVIDER_SWEEP"))
    simulation.progress(f"divider {'sweep ' if sweep else ''}at {env['SIGNOFF_CORNER']}, run folder {run_dir}")
    if sweep:
        sweep_run(env, run_dir)
    else:
        signoff_run(env, run_dir)


if __name__ == "__main__":
    simulation.run_main(main)

#!/usr/bin/env python3
"""Divider chain: count[5:0] settling, count sequence and highest counting clock

Runs benches/divider.sp at the corner given by signoff, with the corner's
models and the leaf netlists in place of the deck's own, and prints:

  count_settle_ns   latest settling of any count bit after the tap 0 edge, over
                    64 counts at 640 MHz, which must come before the tap 10 edge
                    (977 ps) where the sampler retimes the count (design review R-2)
  count_errors      counts out of sequence, plus counts read wrong 1.1 ns after
                    the edge, plus div2 or div4 outputs out of step with the count
  count_max_mhz     highest clock of the sweep at which div16 still counts right
"""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulation  # noqa: E402
import run_block  # noqa: E402

DECK = simulation.ROOT / "benches/divider.sp"
RESULT = re.compile(r"^RESULT (.*)$", re.M)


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


def main():
    env = simulation.environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    simulation.progress(f"divider at {env['SIGNOFF_CORNER']}, run folder {run_dir}")
    (run_dir / ".spiceinit").write_text(run_block.SPICEINIT)
    (run_dir / "divider.cir").write_text(deck_text(env))
    with open(run_dir / "divider.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "divider.cir"], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (run_dir / "divider.log").read_text()
    fatal = [line for line in text.splitlines() if simulation.FATAL.search(line) and not line.startswith("Warning")]
    if status != 0 or fatal:
        raise simulation.BenchError(f"divider.cir: ngspice failed: {'; '.join(fatal[:3]) or status}")

    values = results(text)
    needed = ["bad_sequence", "bad_sample_1p1ns", "bad_align", "settle_low_s", "settle_high_s", "wraps",
              "max_clock_mhz"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise simulation.BenchError(f"divider.log has no {', '.join(missing)}")
    if values["wraps"] < 1:
        raise simulation.BenchError("the count never wrapped, so count[5:4] was not timed across its carry")

    settle_ns = 1e9 * max(values["settle_low_s"], values["settle_high_s"])
    errors = values["bad_sequence"] + values["bad_sample_1p1ns"] + values["bad_align"]
    print(f"count_settle_low_ns = {1e9 * values['settle_low_s']:.3f}")
    print(f"count_settle_high_ns = {1e9 * values['settle_high_s']:.3f}")
    print(f"count_settle_ns = {settle_ns:.3f}")
    print(f"count_errors = {errors:.0f}")
    print(f"count_max_mhz = {values['max_clock_mhz']:.0f}")


if __name__ == "__main__":
    simulation.run_main(main)

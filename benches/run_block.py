#!/usr/bin/env python3
"""Block bench runner"""
import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
RESCAP = {"low": "low", "high": "high", None: "typical"}
PARAMS = {"low": "low", "high": "high", None: "nom"}


def corner_table():
    limits = tomllib.loads((ROOT / "signoff/pll.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def crossing_table():
    crossings = tomllib.loads((ROOT / "benches/crossings.toml").read_text())
    return {corner["name"]: corner for corner in crossings["corner"]}


def header(corner):
    kit = "$PDK_ROOT/sky130A/libs.tech/combined"
    kit = kit.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    process, res, cap = corner["process"], corner.get("res"), corner.get("cap")
    lines = [f"* {corner['name']}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{process}.spice",
             f".include {kit}/continuous/parameters_res_{PARAMS[res]}.spice",
             f".include {kit}/continuous/parameters_cap_{PARAMS[cap]}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {kit}/continuous/models_{part}.spice")
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice",
              f".include {kit}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def run_script(script, run, corner):
    """Run a bench script with the environment a sign-off command bench gets"""
    cells = sorted((ROOT / "build/netlist").glob("*.spice"))
    if not cells:
        sys.exit("no leaf netlists in build/netlist (make netlists)")
    (run / "cells.spice").write_text("".join(cell.read_text() for cell in cells))
    env = dict(os.environ, SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_NETLIST=str(run / "cells.spice"),
               SIGNOFF_DIR=str(run), SIGNOFF_CORNER=corner["name"], SIGNOFF_VDD=str(corner["vdd"]),
               SIGNOFF_TEMP=str(corner["temp"]), SIGNOFF_PROCESS=corner["process"])
    print(f"running {script.name} at {corner['name']} in {run}", flush=True)
    result = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=env)
    if result.returncode != 0:
        sys.exit(f"{script.name} failed at {corner['name']}")


def main():
    parser = argparse.ArgumentParser(description="Run a block bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    # Add the crossings to the sign-off corners
    corners = corner_table() | crossing_table()
    if args.corner not in corners:
        sys.exit(f"unknown corner {args.corner}; the corners are {', '.join(corners)}")
    deck = Path(args.deck).resolve()
    if not deck.is_file():
        sys.exit(f"no deck {args.deck}")

    # Prepare the run folder
    run = ROOT / "build/blocks" / deck.stem / args.corner
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    (run / "header.spice").write_text(header(corners[args.corner]))
    if deck.suffix == ".py":
        run_script(deck, run, corners[args.corner])
        return
    text = deck.read_text()
    text = re.sub(r"build/dev/header_\w+\.spice", str(run / "header.spice"), text)
    text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    text = re.sub(r"(\.include\s+)(?!/)(\S+)", lambda m: f"{m.group(1)}{ROOT / m.group(2)}", text)
    (run / deck.name).write_text(text)

    # Run ngspice
    print(f"running {deck.name} at {args.corner} in {run}", flush=True)
    start = time.process_time()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True, text=True)
    (run / "run.log").write_text(result.stdout + result.stderr)
    print(result.stdout)
    cpu = time.process_time() - start
    cpu_children = os.times().children_user + os.times().children_system
    print(f"cpu_s = {cpu + cpu_children:.1f}")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        print("\n".join(errors), file=sys.stderr)
        sys.exit(f"ngspice failed on {deck.name} at {args.corner}")


if __name__ == "__main__":
    main()

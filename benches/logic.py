#!/usr/bin/env python3
"""Logic bench in cocotb and Icarus"""
import json
import os
import resource
import shutil
import subprocess
import sys
import threading
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "benches" / "logic"
VENV_PYTHON = ROOT / "build" / "venv" / "bin" / "python"
MODULE = "test_pll_ctrl"
HELD_PREFIX = "held_"


def progress(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def fail(message):
    progress(f"error: {message}")
    sys.exit(1)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def results_of(xml_file):
    """Each test case's name and whether it passed, from cocotb's xUnit file"""
    if not xml_file.exists():
        fail(f"cocotb wrote no results ({xml_file.name} missing)")
    outcome = {}
    for test in ElementTree.parse(xml_file).getroot().iter("testcase"):
        failed = test.find("failure") is not None or test.find("error") is not None
        outcome[test.get("name")] = not failed and test.find("skipped") is None
    return outcome


def follow(report, finished):
    """Echo each case's line as the simulation writes it"""
    shown = 0
    while True:
        done = finished.is_set()
        if report.exists():
            lines = report.read_text().splitlines()
            for line in lines[shown:]:
                try:
                    progress(json.loads(line)["line"])
                except (ValueError, KeyError):
                    break
                shown += 1
        if done:
            return
        time.sleep(0.5)


def main():
    # Use the project's packages when started from another Python
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        if VENV_PYTHON.exists() and Path(sys.prefix).resolve() != VENV_PYTHON.parent.parent.resolve():
            os.execv(str(VENV_PYTHON), [str(VENV_PYTHON), *sys.argv])
        fail("cocotb is not installed (make venv)")

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found on PATH")

    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        fail("no RTL in rtl/")

    # Build the Icarus image of every RTL file
    progress(f"building {len(sources)} RTL files in {run_dir}")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(run_dir / "pll_ctrl_check.vvp"),
                            *map(str, sources)], capture_output=True, text=True)
    if build.returncode != 0:
        fail(f"iverilog failed: {build.stderr.strip()}")
    sys.path.insert(0, str(CASES))
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="pll_ctrl", build_dir=run_dir / "sim_build",
                 always=True, timescale=("1ns", "1ps"), log_file=run_dir / "build.log")

    # Run every case
    report = run_dir / "cases.jsonl"
    report.unlink(missing_ok=True)
    xml_file = run_dir / "results.xml"
    environment = {"LOGIC_RESULTS": str(report), "PYTHONHASHSEED": "0"}
    if os.environ.get("LOGIC_CASES"):
        environment["COCOTB_TEST_FILTER"] = os.environ["LOGIC_CASES"]
    progress("running the cases (log in sim.log)")
    finished = threading.Event()
    echo = threading.Thread(target=follow, args=(report, finished), daemon=True)
    echo.start()
    try:
        runner.test(test_module=MODULE, hdl_toplevel="pll_ctrl", build_dir=run_dir / "sim_build",
                    test_dir=run_dir, results_xml=str(xml_file), extra_env=environment,
                    log_file=run_dir / "sim.log", seed=1)
    except (SystemExit, RuntimeError) as error:
        fail(f"the simulation did not finish: {error}")
    finally:
        finished.set()
        echo.join()

    # Count the outcomes
    outcome = results_of(xml_file)
    if not outcome:
        fail("no case ran")
    figures = {}
    if report.exists():
        for line in report.read_text().splitlines():
            entry = json.loads(line)
            figures[entry["name"]] = entry
    reset = figures.get("reset", {}).get("figures", {}).get("reset_unknown")
    if reset is None:
        fail("the reset test gave no figure")

    failures = sum(1 for passed in outcome.values() if not passed)
    print(f"failures = {failures}")
    print(f"reset_unknown = {reset}")

    # Held-lock starts in bang-bang mode, judged on their own
    held = {name: passed for name, passed in outcome.items() if name.startswith(HELD_PREFIX)}
    if held:
        times = [figures.get(name, {}).get("figures", {}).get("held_lock_us") for name in held]
        print(f"held_lock_starts = {len(held)}")
        print(f"held_lock_misses = {sum(1 for passed in held.values() if not passed)}")
        if all(time is not None for time in times):
            print(f"held_lock_worst_us = {max(times):.2f}")
        else:
            progress(f"{sum(1 for time in times if time is None)} held-lock starts held no lock to the end")
    print(f"cases = {len(outcome)}")
    for name, passed in outcome.items():
        print(f"case_{name} = {int(passed)}")
    print(f"bench_cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    main()

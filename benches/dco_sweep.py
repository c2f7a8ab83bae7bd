#!/usr/bin/env python3
"""DCO tuning sweep"""
import argparse
import itertools
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/dco_ring.sp"
sys.path.insert(0, str(ROOT / "benches"))
import run_block  # noqa: E402


def run_point(work, corner, band, code):
    # write the deck for one corner, band and code
    folder = work / f"{corner}_b{band}_c{code}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(run_block.SPICEINIT)
    (folder / "header.spice").write_text(run_block.header(run_block.corner_table()[corner]))
    text = DECK.read_text()
    text = text.replace("build/dev/header_tt.spice", str(folder / "header.spice"))
    text = re.sub(r"(\.include\s+)(build/\S+|spice/\S+)", lambda m: f"{m.group(1)}{ROOT / m.group(2)}", text)
    text = re.sub(r"^\.param band=\d+ code=\d+", f".param band={band} code={code}", text, flags=re.M)
    (folder / "dco_ring.sp").write_text(text)

    # run and collect the RESULT lines
    start = time.time()
    result = subprocess.run(["ngspice", "-b", "dco_ring.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "log.txt").write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("RESULT"):
            words = line.split()[1:]
            for name, value in zip(words[0::2], words[1::2]):
                values[name] = value
    cpu = re.search(r"Total analysis time \(seconds\) = ([\d.]+)", result.stdout)
    values["cpu_s"] = cpu.group(1) if cpu else "nan"
    if "frequency_hz" not in values or "failed" in result.stdout:
        values["error"] = "a measurement failed"
    print(f"{corner} band {band} code {code}: "
          f"{float(values.get('frequency_hz', 'nan'))/1e6:.1f} MHz "
          f"({time.time()-start:.0f} s)", flush=True)
    return corner, band, code, values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--bands", default="0-15")
    parser.add_argument("--codes", default="0,128,255")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--work", default=str(ROOT / "build/dco_sweep"))
    args = parser.parse_args()

    # expand the sweep lists
    if "-" in args.bands:
        low, high = args.bands.split("-")
        bands = range(int(low), int(high) + 1)
    else:
        bands = [int(b) for b in args.bands.split(",")]
    codes = [int(c) for c in args.codes.split(",")]
    points = list(itertools.product(args.corners.split(","), bands, codes))
    print(f"dco_sweep: {len(points)} runs, {args.jobs} at a time", flush=True)

    # run the points
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda p: run_point(Path(args.work), *p), points))

    # print one table row per point
    print("corner band code frequency_mhz power_ring_mw power_buffer_mw lag1 hold_ring1_v hold_ring9_v cpu_s")
    failed = 0
    for corner, band, code, values in results:
        if "error" in values:
            failed += 1
            print(f"{corner} {band} {code} {values['error']}")
            continue
        print(f"{corner} {band} {code} {float(values['frequency_hz'])/1e6:.2f} "
              f"{float(values['power_ring_w'])*1e3:.2f} {float(values['power_buffer_w'])*1e3:.2f} "
              f"{float(values['lag1_periods']):.4f} {float(values['hold_ring1_v']):.2f} "
              f"{float(values['hold_ring9_v']):.2f} {values['cpu_s']}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

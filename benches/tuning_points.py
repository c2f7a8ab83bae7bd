"""DCO tuning points measured as the logic asks for them"""
import json
import math
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from simulation import BenchError, children_cpu_s, progress

ROOT = Path(__file__).resolve().parent.parent
LOCK_CASES = ROOT / "benches" / "lock"
LOCK_MODULE = "test_lock_time"
BANDS = 16
CODE_LOW = 0
CODE_HIGH = 255
MODES = ("tdc", "count_only", "bang_bang")

# Limits of the lazy loop, by count
MAX_ROUNDS = 12
MAX_POINTS = 24
DECKS_AT_ONCE = 3

# A level this close to a measured code counts as that code
LEVEL_SLACK = 1e-6


class TableError(BenchError):
    pass


class MissingPoint(Exception):
    def __init__(self, band, code):
        super().__init__(f"band {band} code {code} is not measured")
        self.band = band
        self.code = code


class MeasuredTable:
    def __init__(self, points=None):
        self.points = {}
        self.rows = {}
        for (band, code), hz in dict(points or {}).items():
            self.add(band, code, hz)

    def add(self, band, code, hz):
        band, code, hz = checked_point(band, code, hz)
        row = {known: value for (other, known), value in self.points.items() if other == band}
        row[code] = hz
        codes = sorted(row)
        listing = ", ".join(f"{known}: {row[known] / 1e6:.2f}" for known in codes)
        if len(codes) > 1 and row[codes[-1]] <= row[codes[0]]:
            raise TableError(f"band {band}: frequency does not rise over the fine range (MHz {listing})")

        # A DAC can fall at a carry, so a dip between measured codes is kept as measured
        falls = [(low, high) for low, high in zip(codes, codes[1:]) if row[high] <= row[low]]
        if falls:
            progress(f"band {band}: frequency falls from code " + ", ".join(f"{low} to {high}" for low, high in falls)
                     + f" (MHz {listing})")

        # Check the band order at the same code, band 0 being the fastest
        for other in (band - 1, band + 1):
            neighbour = self.points.get((other, code))
            if neighbour is not None and (neighbour > hz) != (other < band):
                raise TableError(f"code {code}: band {band} at {hz / 1e6:.2f} MHz is out of order "
                                 f"with band {other} at {neighbour / 1e6:.2f} MHz")

        self.points[(band, code)] = hz
        self.rows[band] = (np.array(codes, dtype=float), np.array([row[known] for known in codes]))

    def codes(self, band):
        return [int(code) for code in self.rows[band][0]] if band in self.rows else []

    def frequency(self, band, level):
        if band not in self.rows:
            raise MissingPoint(band, min(max(round(level), CODE_LOW), CODE_HIGH))
        codes, values = self.rows[band]
        if level < codes[0] - LEVEL_SLACK:
            raise MissingPoint(band, math.floor(level))
        if level > codes[-1] + LEVEL_SLACK:
            raise MissingPoint(band, math.ceil(level))
        return float(np.interp(level, codes, values))

    def __len__(self):
        return len(self.points)


def checked_point(band, code, hz):
    try:
        whole_band, whole_code, value = int(band), int(code), float(hz)
    except (TypeError, ValueError):
        raise TableError(f"point ({band!r}, {code!r}) = {hz!r} is not a band, a code and a frequency")
    if whole_band != band or not 0 <= whole_band < BANDS:
        raise TableError(f"band {band!r} is not one of 0 to {BANDS - 1}")
    if whole_code != code or not CODE_LOW <= whole_code <= CODE_HIGH:
        raise TableError(f"code {code!r} is not one of {CODE_LOW} to {CODE_HIGH}")
    if not (math.isfinite(value) and value > 0):
        raise TableError(f"band {band} code {code}: frequency {hz!r} is not finite and positive")
    return whole_band, whole_code, value


def requested(table, band, code, missing):
    """The point to measure when the DCO heads for code and the table has no level it passes

    A level in transit names a code next to the measured ones, while the DAC is
    heading for code, so code is measured first. Only when code is already
    there does the level's own code go to the measurement.
    """
    if (band, code) not in table.points:
        return MissingPoint(band, code)
    return missing


# Table files for the cocotb runs
def write_points(path, table):
    points = [[band, code, hz] for (band, code), hz in sorted(table.points.items())]
    Path(path).write_text(json.dumps({"points": points}, indent=1) + "\n")


def read_points(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}")
    try:
        points = json.loads(text)["points"]
        rows = [(band, code, hz) for band, code, hz in points]
    except (ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path.name}: not a list of points ({error})")
    table = MeasuredTable()
    for band, code, hz in rows:
        if (band, code) in table.points:
            raise TableError(f"{path.name}: band {band} code {code} given twice")
        table.add(band, code, hz)
    return table


# Measurement plan
def plan(table, wanted):
    """Sweeps {code: bands} that measure the wanted points

    A request at code 0 or 255 comes from band search's candidates, which are
    the band asked for and the next slower one, visited at both ends. All four
    ends are then measured at once, one sweep a code.
    """
    sweeps = {}
    for band, code in sorted(wanted):
        if code in (CODE_LOW, CODE_HIGH):
            pair = (band, band + 1) if band + 1 < BANDS else (band - 1, band)
            ends = [(other, end) for other in pair for end in (CODE_LOW, CODE_HIGH)]
        else:
            ends = [(band, code)]
        for other, end in ends:
            if (other, end) not in table.points and other not in sweeps.get(end, []):
                sweeps.setdefault(end, []).append(other)
    return {code: sorted(bands) for code, bands in sorted(sweeps.items())}


def ngspice_measure(env, run_dir, tag, settle_ns=None):
    """Measurement function on ngspice, at most DECKS_AT_ONCE decks at a time"""
    import dco_point

    # The logic's DCO interpolates these points with the DAC step's, so by default they wait as long
    settle_ns = dco_point.SETTLE_NS if settle_ns is None else settle_ns

    def measure(sweeps, number):
        decks = {f"{tag}{number:02d}_code{code}_bands{'_'.join(map(str, bands))}": (code, bands)
                 for code, bands in sweeps.items()}
        names = list(decks)
        points, cpu = {}, 0.0
        for start in range(0, len(names), DECKS_AT_ONCE):
            group = {name: decks[name] for name in names[start:start + DECKS_AT_ONCE]}
            measured, seconds = dco_point.band_sweeps(env, run_dir, group, settle_ns)
            points.update(measured)
            cpu += seconds
        return points, cpu

    return measure


# Lazy loop
@dataclass
class Loop:
    entries: dict
    rounds: int
    measured: dict = field(default_factory=dict)
    ngspice_cpu_s: float = 0.0
    cocotb_cpu_s: float = 0.0


def converge(table, modes, simulate, measure, max_rounds=MAX_ROUNDS, max_points=MAX_POINTS):
    """Run the modes until none needs a new point, measuring what they ask for between rounds

    simulate(table, modes, number) gives each mode's entry and the CPU seconds,
    an entry with "missing" = [band, code] having stopped there. measure(sweeps,
    number) gives {(band, code): hz} and the CPU seconds.
    """
    loop = Loop({}, 0)
    pending = list(modes)
    while pending:
        if loop.rounds == max_rounds:
            raise BenchError(f"{', '.join(pending)} still need points after {max_rounds} rounds")
        loop.rounds += 1

        # Run the modes that have not finished
        entries, seconds = simulate(table, pending, loop.rounds)
        loop.cocotb_cpu_s += seconds
        progress(f"round {loop.rounds}: {seconds:.1f} CPU s in cocotb")
        absent = [mode for mode in pending if mode not in entries]
        if absent:
            raise BenchError(f"round {loop.rounds}: no result for {', '.join(absent)}")
        wanted = set()
        for mode in pending:
            entry = entries[mode]
            if entry.get("missing"):
                band, code = entry["missing"]
                if (band, code) in table.points:
                    raise BenchError(f"round {loop.rounds}: {mode} asked again for band {band} code {code}")
                wanted.add((band, code))
            else:
                loop.entries[mode] = entry
        pending = [mode for mode in pending if mode not in loop.entries]
        if not pending:
            break

        # Measure what the stopped modes asked for
        sweeps = plan(table, wanted)
        count = sum(len(bands) for bands in sweeps.values())
        if len(table) + count > max_points:
            raise BenchError(f"round {loop.rounds}: {len(table) + count} points would pass the limit of {max_points}")
        listing = "; ".join(f"code {code} bands {' '.join(map(str, bands))}" for code, bands in sweeps.items())
        progress(f"round {loop.rounds}: {', '.join(pending)} stopped at "
                 f"{', '.join(f'band {band} code {code}' for band, code in sorted(wanted))}, measuring {listing}")
        points, seconds = measure(sweeps, loop.rounds)
        loop.ngspice_cpu_s += seconds
        unmeasured = [(band, code) for code, bands in sweeps.items() for band in bands if (band, code) not in points]
        if unmeasured:
            raise BenchError(f"round {loop.rounds}: no frequency for {unmeasured}")
        for (band, code), hz in sorted(points.items()):
            table.add(band, code, hz)
            loop.measured[(band, code)] = hz
    return loop


# Cold starts in cocotb
def cocotb_runs(run_dir, tag, calibration_points=False):
    """Simulation function that runs the lock cases in Icarus, building the RTL once

    With calibration_points, a case also stops where calibration measures a code that the table
    holds no point near, so that the chord it reads is measured.
    """
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise BenchError("cocotb is not installed (make venv)")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found on PATH")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no RTL in rtl/")
    if str(LOCK_CASES) not in sys.path:
        sys.path.insert(0, str(LOCK_CASES))

    # Build once for every round
    build_dir = run_dir / f"{tag}_sim_build"
    runner = get_runner("icarus")
    start = children_cpu_s()
    runner.build(sources=sources, hdl_toplevel="pll_ctrl", build_dir=build_dir, always=True,
                 timescale=("1ns", "1ps"), log_file=run_dir / f"{tag}_build.log")
    build_cpu = children_cpu_s() - start

    def simulate(table, modes, number):
        nonlocal build_cpu
        name = f"{tag}{number:02d}"
        table_file = run_dir / f"{name}_table.json"
        results = run_dir / f"{name}_results.jsonl"
        results.unlink(missing_ok=True)
        write_points(table_file, table)
        environment = {"LOCK_TABLE": str(table_file), "LOCK_RESULTS": str(results),
                       "COCOTB_TEST_FILTER": "|".join(f"cold_{mode}$" for mode in modes),
                       "LOCK_CALIBRATION_POINTS": "1" if calibration_points else "0", "PYTHONHASHSEED": "0"}
        progress(f"round {number}: cocotb cold starts in {', '.join(modes)} on {len(table)} points")
        begin = children_cpu_s()
        try:
            runner.test(test_module=LOCK_MODULE, hdl_toplevel="pll_ctrl", build_dir=build_dir,
                        test_dir=run_dir, results_xml=str(run_dir / f"{name}_results.xml"),
                        extra_env=environment, log_file=run_dir / f"{name}_sim.log", seed=1)
        except (SystemExit, RuntimeError) as error:
            raise BenchError(f"round {number}: the simulation did not finish ({error})")
        # Charge the build to the first round
        seconds = children_cpu_s() - begin + build_cpu
        build_cpu = 0.0
        return read_entries(results, number), seconds

    return simulate


def read_entries(path, number):
    if not path.exists():
        raise BenchError(f"round {number}: cocotb wrote no results ({path.name} missing)")
    entries = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
            mode = entry["mode"]
        except (ValueError, KeyError, TypeError):
            raise BenchError(f"{path.name} line {line_number} is not a case result: {line!r}")
        if entry.get("error"):
            raise BenchError(f"round {number}: {mode} case broke: {entry['error']}")
        progress(f"round {number}: {entry['line']}")
        entries[mode] = entry
    return entries


def calibration_codes(entry):
    """The two codes 64 apart that calibration measured, from a case's entry"""
    codes = entry.get("cal_codes")
    if (not isinstance(codes, list) or len(codes) != 2 or any(isinstance(code, bool) or not isinstance(code, int)
                                                             for code in codes)
            or not CODE_LOW <= codes[0] < codes[1] <= CODE_HIGH or codes[1] - codes[0] != 64):
        raise BenchError(f"{entry.get('mode', 'case')}: no calibration codes in its result ({codes!r})")
    return tuple(codes)


# Interface for the model bench
@dataclass
class Search:
    table: MeasuredTable
    band: int
    lock_code: int
    gain_scale: int
    cal_codes: tuple
    cpu_s: float
    rounds: int
    ngspice_cpu_s: float
    cocotb_cpu_s: float
    measured: dict


@dataclass
class LockResult:
    lock_us: float
    ppm: float
    band: int
    fine: int
    gain_scale: int
    bang_bang_seen: bool
    failed: str


class LockTimes(dict):
    def __init__(self, loop):
        super().__init__()
        self.ngspice_cpu_s = loop.ngspice_cpu_s
        self.cocotb_cpu_s = loop.cocotb_cpu_s
        self.cpu_s = loop.ngspice_cpu_s + loop.cocotb_cpu_s
        self.rounds = loop.rounds
        self.measured = loop.measured


def search(env, run_dir, simulate=None, measure=None, settle_ns=None):
    """Band, lock code and gain scale from a TDC cold start, measuring the points it visits"""
    run_dir = Path(run_dir)
    table = MeasuredTable()
    simulate = simulate or cocotb_runs(run_dir, "search")
    measure = measure or ngspice_measure(env, run_dir, "search", settle_ns)
    loop = converge(table, ["tdc"], simulate, measure)
    entry = loop.entries["tdc"]
    if entry.get("failed"):
        raise BenchError(f"the TDC cold start on the measured points failed: {entry['failed']}")
    cal_codes = calibration_codes(entry)
    progress(f"search: band {entry['band']}, lock code {entry['fine']}, gain scale {entry['gain_scale']}, "
             f"calibration at codes {cal_codes[0]} and {cal_codes[1]}, {len(table)} points in {loop.rounds} rounds, {loop.ngspice_cpu_s:.0f} CPU s in ngspice, "
             f"{loop.cocotb_cpu_s:.1f} in cocotb")
    return Search(table, entry["band"], entry["fine"], entry["gain_scale"], cal_codes,
                  loop.ngspice_cpu_s + loop.cocotb_cpu_s, loop.rounds, loop.ngspice_cpu_s,
                  loop.cocotb_cpu_s, loop.measured)


def lock_times(env, run_dir, table, simulate=None, measure=None):
    """Lock time from reset in each mode on the final table, measuring any new point a mode visits"""
    run_dir = Path(run_dir)
    simulate = simulate or cocotb_runs(run_dir, "lock", calibration_points=True)
    measure = measure or ngspice_measure(env, run_dir, "lock")
    loop = converge(table, list(MODES), simulate, measure)
    times = LockTimes(loop)
    progress(f"lock times: {len(loop.measured)} new points in {loop.rounds} rounds, "
             f"{loop.ngspice_cpu_s:.0f} CPU s in ngspice, {loop.cocotb_cpu_s:.1f} in cocotb")
    for mode in MODES:
        entry = loop.entries[mode]
        times[mode] = LockResult(entry.get("lock_us"), entry.get("ppm"), entry.get("band"), entry.get("fine"),
                                 entry.get("gain_scale"), bool(entry.get("bang_bang_seen")), entry.get("failed"))
    return times

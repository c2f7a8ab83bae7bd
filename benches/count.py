#!/usr/bin/env python3
"""Count capture sweep"""
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import run_block  # noqa: E402
from loop_logs import capture_in_use, fraction, phase_word, wrap  # noqa: E402
from measure.edges import edge_times  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from simulation import BenchError, bus, environment, header, progress, run_main, run_parallel  # noqa: E402

FREQUENCIES_MHZ = (640, 775)
BLOCKS = ["phase_sampler", "div16"]

RING_EDGE_S = 60e-12
EDGE_SPAN = 2 * np.arctanh(0.8)
RING_SOURCE_OHM = 50
RING_ORIGIN_S = 0.2e-9
DIVIDER_RELEASE_NS = 0.5
FIRST_REF_NS = 4
START_LSB = 0.125
PERIODS_PER_REF = 2
SKIP_EVERY = 16
POSITIONS = 64
WARM_REFS = 1
REF_EDGE_S = 300e-12
TRAN_STEP = "25p"
ERROR_LSB = 8

CAPTURES = {"early": "xsampler.ref_retimed6", "late": "xsampler.ref_retimed10"}
TAPS = {"early": 6, "late": 10}
FLOP_WINDOW_LSB = 4


def decoded_word(code, counts):
    return phase_word({"code": code, "count_early": counts["early"], "count_late": counts["late"]})


@dataclass
class Timing:
    """Stand-in ring and reference of one run, times at the sources' midpoints"""
    dco_hz: float
    refs: int = WARM_REFS + POSITIONS

    @property
    def dco_period(self):
        return 1 / self.dco_hz

    @property
    def lsb(self):
        return self.dco_period / 16

    @property
    def ref_period(self):
        return PERIODS_PER_REF * self.dco_period + self.lsb / 4

    @property
    def first_ref(self):
        periods = np.ceil((FIRST_REF_NS * 1e-9 - RING_ORIGIN_S) / self.dco_period)
        return RING_ORIGIN_S + periods * self.dco_period + START_LSB * self.lsb

    def ref_time(self, index):
        # Add a whole DCO period every 16 references, so each capture reads odd and even counts
        return self.first_ref + index * self.ref_period + index // SKIP_EVERY * self.dco_period

    def ring_edge(self, index):
        return RING_ORIGIN_S + index * self.dco_period

    def edge_before(self, at):
        return int(np.floor((at - RING_ORIGIN_S) / self.dco_period))

    @property
    def stop(self):
        return self.ref_time(self.refs) + 0.2e-9


def count_vectors():
    return [f"v(count{bit})" for bit in range(6)]


def saved_vectors():
    names = [f"v(code{bit})" for bit in range(16)]
    names += [f"v(count_{capture}{bit})" for capture in CAPTURES for bit in range(6)]
    return names + count_vectors() + [f"v({node})" for node in CAPTURES.values()]


# The ring swings between vssa and vring, the regulator's output
RING_SWING_V = 1.49


def ring_sources(timing):
    # Shape each node from a sine, since sixteen pulse sources break the time step every 25 ps
    sharpness = EDGE_SPAN / (2 * np.pi * timing.dco_hz * RING_EDGE_S)
    lines = []
    for k in range(16):
        shape = f"tanh({sharpness:.4f}*sin(2*pi*({timing.dco_hz:.6e}*(time-{RING_ORIGIN_S:.3e})-{k}/16)))"
        lines += [f"bring{k} ring_source{k} 0 v={RING_SWING_V / 2}*(1+{shape})",
                  f"rring{k} ring_source{k} ring{k} {RING_SOURCE_OHM}"]
    return lines


def reference_source(timing):
    """ref high for half a reference period from each reference time, through 100 ohm"""
    lines = ["vref ref_source 0 pwl(0 0"]
    for index in range(timing.refs + 1):
        rise = timing.ref_time(index)
        fall = rise + timing.ref_period / 2
        lines += [f"+ {rise - REF_EDGE_S / 2:.6e} 0 {rise + REF_EDGE_S / 2:.6e} {{vdd}}",
                  f"+ {fall - REF_EDGE_S / 2:.6e} {{vdd}} {fall + REF_EDGE_S / 2:.6e} 0"]
    return lines + ["+ )", "rref ref_source ref 100"]


def deck(env, timing):
    lines = [f"Count capture sweep at {timing.dco_hz / 1e6:.0f} MHz", header(env, BLOCKS)]

    # Drive a stand-in ring through the phase buffers, loaded as in pll_core
    lines += ring_sources(timing)
    lines += [f"xbuffer{k} vddd vssd ring{k} phase{k} tap{k} phase_buffer" for k in range(16)]
    lines += [f"cphase{k} phase{k} vssd 50f" for k in range(16)]
    lines += [f"ctap{k} tap{k} vssd 20f" for k in range(16) if k not in (0, 6, 10)]
    lines += ["cw_tap0 tap0 vssd 4f", "cw_tap6 tap6 vssd 18f", "cw_tap10 tap10 vssd 18f"]

    # Clock the counter from tap 0
    # The clock pins of div2 and div4 draw 23 to 27 fC an edge at tt, so a capacitor stands in for them.
    lines += [f"vreset_in reset_in 0 pwl(0 {{vdd}} {DIVIDER_RELEASE_NS}n {{vdd}} {DIVIDER_RELEASE_NS + 0.1}n 0)",
              "xreset_driver reset_in vssd vssd vddd vddd divider_reset_n sky130_fd_sc_hd__inv_2",
              f"xdiv16 vddd vssd tap0 divider_reset_n {bus('count', 6)} div16",
              "cdividers tap0 vssd 14f"]

    # Buffer count3 to the watchdog estimate, as in pll_core
    lines += ["xcount3_buffer count3 vssd vssd vddd vddd watchdog_clock sky130_fd_sc_hd__clkbuf_1"]
    lines += [f"xwatchdog{k} watchdog_clock vssd vddd vssd vssd vddd vddd watchdog_q{k} sky130_fd_sc_hd__dfrtp_1"
              for k in range(4)]
    lines += ["cw_watchdog_clock watchdog_clock vssd 67f"]

    # Step ref a quarter LSB a reference
    lines += reference_source(timing)

    # Load the sampler's outputs as the logic's input pins do
    lines += [f"xsampler vddd vssd ref {bus('phase', 16)} tap6 tap10 {bus('count', 6)}",
              f"+ {bus('code', 16)} {bus('count_early', 6)} {bus('count_late', 6)} ref_clock phase_sampler"]
    outputs = [f"code{bit}" for bit in range(16)]
    outputs += [f"count_{capture}{bit}" for capture in CAPTURES for bit in range(6)]
    lines += [f"c{node} {node} vssd 3f" for node in outputs] + ["cref_clock ref_clock vssd 20f"]

    # Skip devices whose terminals have not moved, since most of the sampler idles between references.
    # Edge times agree with a run without bypass to about 1 ps.
    vectors = " ".join(saved_vectors())
    lines += [".options bypass=1", f".save {vectors}", f".tran {TRAN_STEP} {timing.stop * 1e9:.3f}n",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata count.dat {vectors}", ".endc", ".end"]
    return "\n".join(lines)


def read_run(path):
    try:
        return read_wrdata(str(path), saved_vectors())
    except MeasureError as error:
        raise BenchError(str(error)) from None


def changes_of(time, values, vdd):
    try:
        both = [edge_times(time, values, rising=rising, vdd=vdd) for rising in (True, False)]
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return np.sort(np.concatenate(both))


def counter_timing(time, wave, timing, vdd):
    """Count after ring edge 0, and the earliest change and latest settling of count[5:0] after an edge

    The changes that follow an edge are those from its count0 toggle up to the next one.
    """
    first_edge = timing.edge_before(timing.ref_time(WARM_REFS))
    last_edge = timing.edge_before(timing.stop) - 2
    toggles = changes_of(time, wave["v(count0)"], vdd)
    changes = np.sort(np.concatenate([changes_of(time, wave[name], vdd) for name in count_vectors()]))
    starts = {}
    for toggle in toggles:
        starts.setdefault(timing.edge_before(toggle), toggle)

    offsets = []
    first = []
    settle = []
    for edge in range(first_edge, last_edge + 1):
        if edge not in starts or edge + 1 not in starts:
            raise BenchError(f"count0 did not toggle after the ring edge at {timing.ring_edge(edge) * 1e9:.2f} ns")
        burst = changes[(changes >= starts[edge]) & (changes < starts[edge + 1])]
        first.append(starts[edge] - timing.ring_edge(edge))
        settle.append(burst[-1] - timing.ring_edge(edge))
        quiet = (burst[-1] + starts[edge + 1]) / 2
        count = sum(int(np.interp(quiet, time, wave[name]) > vdd / 2) << bit
                    for bit, name in enumerate(count_vectors()))
        offsets.append((count - edge) % 64)
    origin = max(set(offsets), key=offsets.count)
    slips = sum(offset != origin for offset in offsets)
    if slips:
        progress(f"the counter read out of sequence after {slips} of {len(offsets)} ring edges")
    return origin, min(first), max(settle)


def judge(time, wave, timing, vdd):
    """Phase words against the ring's own phase, and the timing of each capture in use"""
    half = vdd / 2
    origin, first, settle = counter_timing(time, wave, timing, vdd)
    try:
        retimed = {capture: edge_times(time, wave[f"v({node})"], rising=True, vdd=vdd)
                   for capture, node in CAPTURES.items()}
    except MeasureError as error:
        raise BenchError(str(error)) from None

    def bits(prefix, width, at):
        return sum(int(np.interp(at, time, wave[f"v({prefix}{bit})"]) > half) << bit for bit in range(width))

    # Read each reference's code and captures just before the next reference
    rows = []
    for index in range(WARM_REFS, timing.refs):
        ref = timing.ref_time(index)
        read = timing.ref_time(index + 1)
        code = bits("code", 16, read)
        counts = {capture: bits(f"count_{capture}", 6, read) for capture in CAPTURES}
        true_lsb = 16 * origin + (ref - RING_ORIGIN_S) / timing.lsb
        row = {"index": index, "position_lsb": true_lsb % 16, "true_lsb": true_lsb % 1024, "code": code,
               **counts, "fraction": fraction(code), "word": None, "capture": None, "wrong": False}
        word = decoded_word(code, counts)
        if word is not None:
            row["word"] = word % 1024
            row["difference_lsb"] = wrap(word - true_lsb, 1024)
            row["capture"] = capture = capture_in_use(row["fraction"])
            edges = retimed[capture][(retimed[capture] > ref) & (retimed[capture] < read)]
            if len(edges):
                edge = timing.edge_before(edges[0] - first)
                row["setup_s"] = edges[0] - timing.ring_edge(edge) - settle
                row["hold_s"] = timing.ring_edge(edge + 1) + first - edges[0]
            else:
                progress(f"reference {index}: no {capture} retimed edge")
                row["wrong"] = True
        rows.append(row)

    # Fit the sampling offset within one count, so a count error cannot hide in it
    valid = [row for row in rows if row["word"] is not None]
    if len(valid) < len(rows) // 2:
        raise BenchError(f"only {len(valid)} of {len(rows)} codes are whole thermometer codes")
    offset = float(np.median([(row["difference_lsb"] + 8) % 16 - 8 for row in valid]))
    for row in valid:
        row["error_lsb"] = wrap(row["difference_lsb"] - offset, 1024)
        row["wrong"] = row["wrong"] or abs(row["error_lsb"]) >= ERROR_LSB

    result = {"errors": sum(row["wrong"] for row in rows), "invalid_codes": len(rows) - len(valid),
              "offset_lsb": offset, "worst_lsb": max(abs(row["error_lsb"]) for row in valid),
              "first_change_ps": first * 1e12, "settle_ps": settle * 1e12}
    for capture in CAPTURES:
        for kind in ("setup", "hold"):
            margins = [row[f"{kind}_s"] for row in valid if row["capture"] == capture and f"{kind}_s" in row]
            if not margins:
                raise BenchError(f"the {capture} capture was never in use, so its {kind} margin is unknown")
            result[f"{capture}_{kind}_ps"] = 1e12 * min(margins)
    return result, rows


def read_table(path):
    """Rows of a count table as write_table leaves them"""
    rows = []
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                rows.append({"index": int(row["index"]), "position_lsb": float(row["position_lsb"]),
                             "true_lsb": float(row["true_lsb"]), "code": int(row["code"], 16),
                             "fraction": int(row["fraction"]) if row["fraction"] else None,
                             "early": int(row["early"]), "late": int(row["late"])})
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"cannot read the count table {path}: {error}") from None
    if not rows:
        raise BenchError(f"the count table {path} holds no reference")
    return rows


def step_position(points):
    """Position at which a reading steps from 0 to 1, with the readings that disagree

    Readings of None are left out. The step goes midway between the two readings that
    bracket the threshold with the fewest readings on the wrong side, or to the mean of
    such thresholds where several tie.
    """
    known = sorted((position, level) for position, level in points if level is not None)
    levels = [level for _, level in known]
    if 0 not in levels or 1 not in levels:
        raise BenchError("a race or phase flop never changed its reading across the sweep")
    wrong = [levels[:split].count(1) + levels[split:].count(0) for split in range(1, len(known))]
    best = min(wrong)
    steps = [(known[split - 1][0] + known[split][0]) / 2
             for split, count in enumerate(wrong, start=1) if count == best]
    return sum(steps) / len(steps), best


def unwrapped(position, centre):
    return (position - centre + 8) % 16 + centre - 8


def races(rows):
    """Where each capture and each phase flop changes its reading, in LSB after ring node 0

    Positions are taken about each tap, shifted by the phase flops' mean lag, so that a
    reading changes there only once. A capture reads 0 where its count is that of the
    ring edge before ref and 1 where it is one higher. Any other count gives no reading.

    A capture that kept the previous reference's count also reads 1. Its retiming flop
    lost the race on the first tap edge, and one period later it met ref's falling edge
    (see the reference source), which a 40 MHz reference would not have.
    """
    try:
        previous = {row["index"] + 1: row for row in rows}
        valid = [row for row in rows if row["fraction"] is not None]
        lag = -float(np.median([wrap(row["fraction"] - row["position_lsb"], 16) for row in valid])) - 0.5
        flops = {}
        for k in range(16):
            points = [(unwrapped(row["position_lsb"], k + lag), row["code"] >> k & 1) for row in rows]
            flops[k], _ = step_position([(position, level) for position, level in points
                                         if abs(position - k - lag) < FLOP_WINDOW_LSB])
        found = {"flops": flops}
        for capture, tap in TAPS.items():
            points = []
            for row in rows:
                position = unwrapped(row["position_lsb"], tap + lag)
                edge = round((row["true_lsb"] - position) / 16)
                offset = (row[capture] - edge) % 64
                if row["index"] in previous and row[capture] == previous[row["index"]][capture]:
                    offset = 1
                points.append((position, offset if offset in (0, 1) else None))
            found[capture], found[f"{capture}_misreads"] = step_position(points)
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the count table cannot place the races: {error!r}") from None
    return found


def in_use_span(capture):
    """First fraction in use and the number in use, for a capture used over one run of fractions"""
    used = [capture_in_use(m) == capture for m in range(16)]
    starts = [m for m in range(16) if used[m] and not used[m - 1]]
    if len(starts) != 1:
        raise BenchError(f"the {capture} capture is not in use over one run of fractions")
    return starts[0], sum(used)


def race_distances(found):
    """Signed distance of each capture's race from the fractions in which it is used, in LSB

    A race inside the fractions in use gives a negative distance.
    """
    flops = found["flops"]
    distances = {}
    for capture in TAPS:
        first, width = in_use_span(capture)
        low = flops[first]
        span = (flops[(first + width) % 16] - low) % 16
        inside = (found[capture] - low) % 16
        if inside >= span:
            distances[capture] = min(inside - span, 16 - inside)
        else:
            distances[capture] = -min(inside, span - inside)
    return distances


def write_table(path, rows):
    names = ["index", "position_lsb", "code", "fraction", "early", "late", "word", "true_lsb", "error_lsb",
             "capture", "setup_s", "hold_s", "wrong"]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, names, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "code": f"{row['code']:04x}"})


def main():
    env = environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    progress(f"count capture at {env['SIGNOFF_CORNER']}, {POSITIONS} reference positions a DCO period")

    # Run each frequency in its own folder
    decks = {}
    timings = {}
    for mhz in FREQUENCIES_MHZ:
        folder = run_dir / f"f{mhz}"
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(run_block.SPICEINIT)
        timings[mhz] = Timing(mhz * 1e6)
        decks[f"count_{mhz}"] = (folder, deck(env, timings[mhz]))
    runs = run_parallel(run_dir, decks)

    # Judge each run
    total = 0
    closest_lsb = closest_ps = float("inf")
    for mhz in FREQUENCIES_MHZ:
        folder = run_dir / f"f{mhz}"
        time, wave = read_run(folder / "count.dat")
        result, rows = judge(time, wave, timings[mhz], vdd)
        write_table(folder / "count_words.csv", rows)
        progress(f"{mhz} MHz: {result['errors']} wrong words of {len(rows)}, {runs[f'count_{mhz}'][1]:.0f} CPU s")
        total += result["errors"]
        print(f"errors_{mhz} = {result['errors']}")
        print(f"invalid_codes_{mhz} = {result['invalid_codes']}")
        print(f"offset_{mhz}_lsb = {result['offset_lsb']:.2f}")
        print(f"worst_{mhz}_lsb = {result['worst_lsb']:.2f}")
        print(f"count_first_change_{mhz}_ps = {result['first_change_ps']:.0f}")
        print(f"count_settle_{mhz}_ps = {result['settle_ps']:.0f}")
        for capture in CAPTURES:
            for kind in ("setup", "hold"):
                print(f"{capture}_{kind}_{mhz}_ps = {result[f'{capture}_{kind}_ps']:.0f}")

        # Place each race against the phase flop of its tap and the fractions in use
        found = races(rows)
        distances = race_distances(found)
        lsb_ps = timings[mhz].lsb * 1e12
        for capture, tap in TAPS.items():
            print(f"{capture}_race_{mhz}_lsb = {found[capture] - found['flops'][tap]:.2f}")
            print(f"{capture}_race_misreads_{mhz} = {found[f'{capture}_misreads']}")
            print(f"{capture}_race_distance_{mhz}_lsb = {distances[capture]:.2f}")
            print(f"{capture}_race_distance_{mhz}_ps = {distances[capture] * lsb_ps:.0f}")
        closest_lsb = min(closest_lsb, *distances.values())
        closest_ps = min(closest_ps, *(distance * lsb_ps for distance in distances.values()))
    print(f"race_distance_min_lsb = {closest_lsb:.2f}")
    print(f"race_distance_min_ps = {closest_ps:.0f}")
    print(f"errors = {total}")


if __name__ == "__main__":
    run_main(main)

# Logic cases for pll_ctrl
import itertools
import json
import math
import os

import cocotb

from dco_model import DcoOptions, corner_table
from harness import (BAND_FAIL_BIT, BANG_BANG, BANG_BANG_BIT, CAL_FAIL_BIT, CLOSED_BIT, CONTROL, ENABLE,
                     GAIN_PAGE, GAIN_SCALE_READ, INVALID_COUNT, LOSS_BIT, MANUAL, OUTPUTS, REFERENCE_LOST_BIT,
                     RESTART_BIT, STATUS, TDC, TDC_PROPORTIONAL, Bench, bit, known)

RESULTS = os.environ.get("LOGIC_RESULTS")
NOMINAL_GAIN_HZ = 320e3
SCALE_ONE = 64
TDC_INTEGRAL_RESET = 6
LOCK_LIMIT_S = 25e-6
PPM_LIMIT = 100
NO_LOCK_WATCH_S = 40e-6
NO_LOCK_WATCH_REFS = 400
NOISE_LSB = 0.2
BOUNDARY_LSB = 0.05
STUCK_HIGH = (1 << 4) | (1 << 12)
STUCK_LOW = (1 << 6) | (1 << 14)
TABLES = {}


def table(corner):
    if corner not in TABLES:
        TABLES[corner] = corner_table(corner)
    return TABLES[corner]


def lock_point(corner, ref_hz=40e6):
    """Band with most room for 16 f_ref, its code and the gain scale it calls for"""
    tuning = table(corner)
    target = 16 * ref_hz
    band = max(range(16), key=lambda b: tuning.room(b, target))
    code = tuning.code_for(band, target)
    scale = round(SCALE_ONE * NOMINAL_GAIN_HZ / tuning.gain(band, code))
    return band, code, scale


class Case:
    def __init__(self, name):
        self.name = name
        self.figures = {}
        self.problems = []

    def check(self, condition, message):
        if not condition:
            self.problems.append(message)
        return condition

    def __setitem__(self, key, value):
        self.figures[key] = value

    def line(self):
        text = f"case {self.name}: " + ("FAIL, " + "; ".join(self.problems) if self.problems else "PASS")
        figures = ", ".join(f"{key} {format_figure(value)}" for key, value in self.figures.items())
        return f"{text} ({figures})" if figures else text


def format_figure(value):
    if isinstance(value, float):
        return "nan" if math.isnan(value) else f"{value:.4g}"
    return str(value)


def report(case):
    text = case.line()
    cocotb.log.info(text)
    if RESULTS:
        entry = {"name": case.name, "passed": not case.problems, "line": text,
                 "figures": case.figures, "problems": case.problems}
        with open(RESULTS, "a") as stream:
            stream.write(json.dumps(entry, default=str) + "\n")


def register(name, body, **parameters):
    """Add a cocotb test that runs body and reports it as one case"""
    async def test(dut):
        case = Case(name)
        try:
            await body(dut, case, **parameters)
        except Exception as error:
            case.problems.append(f"{type(error).__name__}: {error}")
        report(case)
        assert not case.problems, "; ".join(case.problems)

    test.__name__ = test.__qualname__ = name
    globals()[f"case_{name}"] = cocotb.test(test)


def status_seen(bench, position, since=0):
    return any(bit(record.status, position) for record in bench.records[since:])


def lock_rise(bench, since=0):
    return bench.first(lambda record: record.lock, since)


# Reset
async def reset_case(dut, case):
    bench = Bench(dut, table("tt"))
    unknown = set()

    def scan():
        for name in OUTPUTS:
            text = str(getattr(dut, name).value)
            for position, character in enumerate(reversed(text)):
                if character not in "01":
                    unknown.add((name, position))

    bench.hold_reset()
    await bench.run(4)
    bench.release_reset()
    for _ in range(8):
        await bench.run(1)
        scan()
    case["reset_unknown"] = len(unknown)
    if unknown:
        case["unknown_bits"] = " ".join(f"{name}[{position}]" for name, position in sorted(unknown))
    case.check(not unknown, f"{len(unknown)} output bits X or Z after reset")


register("reset", reset_case)


# Shared steps
def noisy(seed, **options):
    return DcoOptions(noise_lsb=NOISE_LSB, boundary_lsb=BOUNDARY_LSB, seed=seed, **options)


def frozen_at(ref_hz, ppm, **options):
    return DcoOptions(frozen_hz=16 * ref_hz * (1 + 1e-6 * ppm), **options)


def lock_figures(case, bench, rise):
    case["lock_us"] = bench.since_reset_us(rise)
    case["band"] = bench.records[rise].band
    case["fine"] = bench.records[rise].fine
    case["ppm"] = bench.mean_ppm(rise)


def check_lock(case, bench, rise, limit_us=LOCK_LIMIT_S * 1e6):
    if not case.check(rise is not None, "no lock"):
        return False
    lock_figures(case, bench, rise)
    case.check(case.figures["lock_us"] <= limit_us, f"lock after {limit_us:.1f} us")
    case.check(abs(case.figures["ppm"]) < PPM_LIMIT, "DCO more than 100 ppm off when lock rose")
    return True


def watch_gains(bench):
    """lock_gains as registered at each later reference edge, by record index"""
    gains = {}
    bench.hooks.append(lambda b: gains.__setitem__(len(b.records) - 1, known(b.dut.lock_gains)))
    return gains


def faults(bench, since=0):
    return sum(1 for record in bench.records[since:] if record.fault)


async def locked_bench(dut, corner, control=ENABLE, ref_hz=40e6, options=None):
    """Reset, start and run to lock; the bench and the lock record, or None"""
    bench = Bench(dut, table(corner), ref_hz, options)
    await bench.reset()
    await bench.start(control)
    await bench.run_for(LOCK_LIMIT_S + 5e-6, lambda b: b.last.lock)
    return bench, lock_rise(bench)


async def manual_start(bench, control, band, fine, scale, target=2, start_wait=4):
    # A short start wait leaves the DAC's tail from its reset code, which only the pull-in case minds
    await bench.reset()
    await bench.start(control, start_wait=start_wait, band=band, fine=fine, target=target, scale=scale)
    await bench.run(start_wait + 16, lambda b: bit(b.last.status, CLOSED_BIT))


# Band search and calibration seen from inside the design
SEARCH_BISECT = 1
SEARCH_EDGES = 2
METER_MEASURE = 2
SEQUENCER_RESTART = 8


def progress(case, text):
    """Log one line of a case as it runs"""
    cocotb.log.info(text)
    if RESULTS:
        with open(RESULTS, "a") as stream:
            stream.write(json.dumps({"name": case.name, "line": f"{case.name}: {text}"}) + "\n")


class SequenceWatch:
    """Windows of band search and calibration, search results and restarts, read at every reference"""

    def __init__(self, bench):
        self.dut = bench.dut
        self.measuring = []
        self.calibrating = []
        self.closed = []
        self.gap = []
        self.too_fast = []
        self.found = []
        self.restarts = []
        self.failed = None
        self.dropped = 0
        self.was_done = False
        self.was_restart = False
        bench.hooks.append(self)

    def __call__(self, bench):
        dut = self.dut
        index = len(bench.records) - 1
        searching = known(dut.search.state) in (SEARCH_BISECT, SEARCH_EDGES)
        self.measuring.append(searching and known(dut.search.meter.state) == METER_MEASURE)
        self.calibrating.append(bool(known(dut.cal_run)) and known(dut.calibration.meter.state) == METER_MEASURE)
        self.closed.append(bool(known(dut.closed)))
        self.gap.append(bool(known(dut.reference_gap)))
        self.too_fast.append(bool(known(dut.too_fast)))
        if bench.last.present and searching and self.gap[-1]:
            self.dropped += 1

        # Note where each search ends and each restart begins
        done = bool(known(dut.search_done))
        if done and not self.was_done:
            self.found.append(index)
        self.was_done = done
        restart = known(dut.start_sequencer.state) == SEQUENCER_RESTART
        if restart and not self.was_restart:
            self.restarts.append(index)
        self.was_restart = restart
        if self.failed is None and known(dut.band_fail):
            self.failed = index

    def ending(self):
        """What ended the search in band_fail, from the inputs the design saw at that edge"""
        index = self.failed
        if index is None:
            return "none"
        if known(self.dut.ring_dead):
            return "ring_stopped"
        if self.too_fast[index - 1]:
            return "too_fast"
        if self.gap[index - 1]:
            return "second_gap"
        return "no_room"

    def windows(self, stage="search"):
        """Reference indices at which each window's samples are taken"""
        groups = []
        for index, measuring in enumerate(self.measuring if stage == "search" else self.calibrating):
            if not measuring:
                continue
            if groups and groups[-1][-1] == index:
                groups[-1].append(index + 1)
            else:
                groups.append([index + 1])
        return groups


# Manual mode
async def manual_lock_case(dut, case, corner):
    band, code, scale = lock_point(corner)
    bench = Bench(dut, table(corner), options=noisy(11, release_phase=0.6))
    await bench.reset()
    await bench.start(ENABLE | MANUAL | TDC, band=band, fine=round(code), target=2, scale=scale)
    await bench.run_for(LOCK_LIMIT_S, lambda b: b.last.lock)
    check_lock(case, bench, lock_rise(bench))
    case["scale"] = scale


register("manual_lock_tt", manual_lock_case, corner="tt")


# Cold start to lock
COLD_CONTROLS = {"tdc": ENABLE | TDC, "bang_bang": ENABLE | BANG_BANG, "count_only": ENABLE}


async def cold_start_case(dut, case, mode, corner, ref_hz, seed):
    options = noisy(seed)
    if mode == "count_only":
        options.stuck_high, options.stuck_low = STUCK_HIGH, STUCK_LOW
    bench, rise = await locked_bench(dut, corner, COLD_CONTROLS[mode], ref_hz, options)
    if check_lock(case, bench, rise):
        case["scale"] = await bench.read(GAIN_SCALE_READ)
    case["bang_bang"] = int(status_seen(bench, BANG_BANG_BIT))
    case.check(mode == "tdc" or case.figures["bang_bang"], "bang-bang never in use")
    case.check(mode != "tdc" or not case.figures["bang_bang"], "fell back to bang-bang")
    case.check(not faults(bench), "fault raised")


seed = 100
for mode in COLD_CONTROLS:
    for corner in ("tt", "ss_hot"):
        for ref_hz in (40.000e6, 40.079e6):
            seed += 1
            register(f"cold_{mode}_{corner}_{ref_hz / 1e6:.3f}".replace(".", "p"), cold_start_case,
                     mode=mode, corner=corner, ref_hz=ref_hz, seed=seed)


# Cold start whose lock must hold to the end of the watch
# A bang-bang loop can settle on any phase 2 boundary, so a lock that falls again some 64 references
# later is caught only by watching past the first assertion.
HELD_WATCH_S = 40e-6
HELD_REF_PPM = (-60, 0, 60)
HELD_SHIFT_PCT = (-0.4, -0.2, 0.0, 0.2, 0.4)


def held_rise(bench):
    """Record index of the lock rise that holds to the last record, or None"""
    if not bench.records or not bench.last.lock:
        return None
    index = len(bench.records) - 1
    while index > 0 and bench.records[index - 1].lock:
        index -= 1
    return index


async def held_lock_case(dut, case, mode, corner, ref_ppm, shift_pct, seed):
    options = noisy(seed, ppm=shift_pct * 1e4)
    if mode == "count_only":
        options.stuck_high, options.stuck_low = STUCK_HIGH, STUCK_LOW
    bench = Bench(dut, table(corner), 40e6 * (1 + 1e-6 * ref_ppm), options)
    closing = []

    def watch_closing(b):
        if known(b.dut.closed) and not closing:
            offset = (known(b.dut.phase_word) - known(b.dut.target) + 128) % 256 - 128
            closing.append((len(b.records) - 1, offset))

    bench.hooks.append(watch_closing)
    await bench.reset()
    await bench.start(COLD_CONTROLS[mode])
    await bench.run_for(HELD_WATCH_S - bench.time + bench.reset_time)

    # Judge the lock that holds, and every lock before it
    rises = [k for k in range(1, len(bench.records)) if bench.records[k].lock and not bench.records[k - 1].lock]
    rise = held_rise(bench)
    case["locks"] = len(rises)
    case["first_lock_us"] = bench.since_reset_us(rises[0]) if rises else math.nan
    case["closing_offset_lsb"] = closing[0][1] if closing else math.nan
    case["loss_of_lock"] = int(status_seen(bench, LOSS_BIT))
    case.check(rise is not None, "no lock held at the end of the watch")
    if rise is not None:
        case["held_lock_us"] = bench.since_reset_us(rise)
        case["ppm"] = bench.mean_ppm(rise)
        case.check(case.figures["held_lock_us"] <= LOCK_LIMIT_S * 1e6, "held lock after 25.0 us")
        case.check(abs(case.figures["ppm"]) < PPM_LIMIT, "DCO more than 100 ppm off when the held lock rose")
    case.check(not case.figures["loss_of_lock"], "loss of lock set")
    case.check(status_seen(bench, BANG_BANG_BIT), "bang-bang never in use")
    case.check(not faults(bench), "fault raised")


seed = 200
for mode in ("bang_bang", "count_only"):
    for corner in ("tt", "ss_hot", "ff_cold"):
        for ref_ppm, shift_pct in itertools.product(HELD_REF_PPM, HELD_SHIFT_PCT):
            seed += 1
            name = f"held_{mode}_{corner}_ref_{ref_ppm:+d}ppm_dco_{shift_pct:+.1f}pct"
            register(name.replace("+", "plus").replace("-", "minus").replace(".", "p"), held_lock_case,
                     mode=mode, corner=corner, ref_ppm=ref_ppm, shift_pct=shift_pct, seed=seed)


# Band choice across bands 0 to 2
async def band_step_case(dut, case, corner):
    tuning = table(corner)
    middles = [tuning.frequency(band, 128) for band in range(3)]
    step = (middles[0] - middles[2]) / 2
    low, high = tuning.span(2)[0], tuning.span(0)[1]
    targets = [float(low + k * step / 16) for k in range(int((high - low) / (step / 16)) + 1)]
    band_fails = wrong = unexpected = judged = 0
    worst = 0.0
    details = []
    for target in targets:
        ref_hz = target / 16
        bench = Bench(dut, tuning, ref_hz)
        await bench.reset()
        await bench.start(ENABLE | TDC, start_wait=4)
        await bench.run(400, lambda b: b.last.status & ((1 << CLOSED_BIT) | (1 << BAND_FAIL_BIT)))
        failed = bool(bit(bench.last.status, BAND_FAIL_BIT))
        closed = bool(bit(bench.last.status, CLOSED_BIT))
        kept = bench.last.band

        # Judge the choice from the table, allowing for the meter's step and the DAC's tail
        rooms = {band: tuning.room(band, target) for band in range(16)}
        best = max(rooms, key=rooms.get)
        settle = 0.03 * 255 * math.exp(-8 / ref_hz / 300e-9)
        allowance = target / 2048 + settle * tuning.gain(best, 255)
        if rooms[best] < allowance:
            continue
        judged += 1
        if failed:
            band_fails += 1
            details.append(f"{target / 1e6:.1f} MHz band_fail")
        elif not closed:
            unexpected += 1
            details.append(f"{target / 1e6:.1f} MHz not closed")
        elif rooms[kept] < rooms[best] - allowance:
            wrong += 1
            details.append(f"{target / 1e6:.1f} MHz band {kept} for {best}")
        if closed:
            worst = max(worst, rooms[best] - rooms[kept])
    case["targets"] = len(targets)
    case["judged"] = judged
    case["band_fail"] = band_fails
    case["wrong_band"] = wrong
    case["not_closed"] = unexpected
    case["worst_room_short_mhz"] = worst / 1e6
    case.check(not band_fails, "band_fail with the target inside a band")
    case.check(not wrong, "band kept leaves less room than the table's best")
    case.check(not unexpected, "search did not end")
    if details:
        case["misses"] = "; ".join(details[:8]) + ("; ..." if len(details) > 8 else "")


register("band_step_tt", band_step_case, corner="tt")
register("band_step_ss_hot", band_step_case, corner="ss_hot")


# No band holds the target
async def no_band_case(dut, case, corner, ref_hz, dead=False):
    options = DcoOptions(dead=dead, seed=7)
    bench = Bench(dut, table(corner), ref_hz, options)
    watch = SequenceWatch(bench)
    await bench.reset()
    await bench.start(ENABLE | TDC)
    await bench.run(max(round(NO_LOCK_WATCH_S * ref_hz), NO_LOCK_WATCH_REFS))
    failed = bench.first(lambda record: bit(record.status, BAND_FAIL_BIT))
    locked = lock_rise(bench)
    case["band_fail"] = int(failed is not None)
    if failed is not None:
        case["band_fail_us"] = bench.since_reset_us(failed)
        case["band_fail_held"] = int(bit(bench.last.status, BAND_FAIL_BIT) and bench.last.fault)
        case["ended_by"] = watch.ending()
        case["restarts_after"] = sum(1 for index in watch.restarts if index > watch.failed)
    case["windows_dropped"] = watch.dropped
    case["searches"] = len(watch.found) + int(watch.failed is not None)
    case["lock"] = int(locked is not None)
    if locked is not None:
        case["lock_us"] = bench.since_reset_us(locked)
    if bit(bench.last.status, CLOSED_BIT):
        case["closed_band"] = bench.last.band
        case["closed_fine"] = bench.last.fine
        case["dco_mhz"] = bench.dco.frequency() / 1e6
    case["start_pulses"] = sum(1 for a, b in zip(bench.records, bench.records[1:])
                               if a.ring_start and not b.ring_start)
    case.check(failed is not None, "no band_fail")
    case.check(failed is None or case.figures["band_fail_held"], "band_fail and fault not held")
    case.check(failed is None or not case.figures["restarts_after"], "restarted after band_fail")
    case.check(locked is None, "locked")


register("no_band_tt_20mhz", no_band_case, corner="tt", ref_hz=20e6)
register("no_band_ff_cold_20mhz", no_band_case, corner="ff_cold", ref_hz=20e6)
register("no_band_ss_hot_18mhz", no_band_case, corner="ss_hot", ref_hz=18e6)
register("no_band_ff_cold_15mhz", no_band_case, corner="ff_cold", ref_hz=15e6)
register("no_band_tt_10mhz", no_band_case, corner="tt", ref_hz=10e6)
register("no_band_ring_stopped", no_band_case, corner="tt", ref_hz=40e6, dead=True)
register("no_band_tt_5mhz", no_band_case, corner="tt", ref_hz=5e6)
register("no_band_tt_2mhz", no_band_case, corner="tt", ref_hz=2e6)


# Reference gap in each window of band search or calibration
GAP_S = 1e-6
STAGE_WINDOWS = {"search": 8, "calibration": 2}


async def gap_case(dut, case, corner, seed, stage):
    tuning = table(corner)
    target = 16 * 40e6
    best, _, _ = lock_point(corner)

    def room_pct(band):
        return tuning.room(band, target) / target * 100

    # Find the windows in a run with no gap
    bench = Bench(dut, tuning, options=noisy(seed))
    watch = SequenceWatch(bench)
    await bench.reset()
    await bench.start(ENABLE)
    await bench.run_for(LOCK_LIMIT_S + 5e-6, lambda b: b.last.lock)
    windows = watch.windows(stage)
    plain = lock_rise(bench)
    if not case.check(plain is not None and watch.found, "no lock without a gap"):
        return
    plain_band = bench.records[watch.found[0]].band
    case["windows"] = len(windows)
    case["band"] = plain_band
    case["best_band"] = best
    case["room_pct"] = room_pct(plain_band)
    case.check(plain_band == best, f"band {plain_band} kept without a gap, band {best} has most room")
    expected = STAGE_WINDOWS[stage]
    case.check(len(windows) == expected, f"{len(windows)} windows in {stage}, {expected} expected")
    progress(case, f"no gap: {len(windows)} windows, band {plain_band}, room {room_pct(plain_band):.2f}%, "
                   f"lock {bench.since_reset_us(plain):.2f} us")

    # Stop the reference for 1 us from each sample of each window in turn
    # Simulation time runs on from one run to the next, so edges are compared from each run's first.
    placements = [(number, offset, sample) for number, window in enumerate(windows)
                  for offset, sample in enumerate(window)]
    times = [record.time - bench.records[0].time for record in bench.records]
    misses = []
    dropped = 0
    least_room = math.inf
    worst_us = 0.0
    for number, offset, sample in placements:
        bench = Bench(dut, tuning, options=noisy(seed))
        watch = SequenceWatch(bench)
        await bench.reset()
        await bench.start(ENABLE)
        await bench.run(sample - len(bench.records))
        stop = bench.edge
        measuring = watch.measuring if stage == "search" else watch.calibrating
        inside = (len(bench.records) == sample and measuring[-1]
                  and abs(stop - bench.records[0].time - times[sample]) < 1e-12)
        bench.stop_reference(stop, GAP_S)
        back = stop + GAP_S
        await bench.run_for(GAP_S + LOCK_LIMIT_S + 5e-6, lambda b: b.last.lock and b.last.time > back)

        # Judge the first search, the restart after the gap or after the search, and the lock
        rise = lock_rise(bench, sample)
        kept = bench.records[watch.found[0]].band if watch.found else None
        restart = next((index for index in watch.restarts if watch.found and index > max(sample, watch.found[0])),
                       None)
        lock_us = (bench.records[rise].time - back) * 1e6 if rise is not None else math.nan
        final = bench.records[rise].band if rise is not None else None
        problems = []
        if not inside:
            problems.append("gap not inside the window")
        if kept != best:
            problems.append(f"search kept band {kept}")
        if restart is None:
            problems.append(f"no restart after the {stage}")
        elif any(watch.closed[sample:restart]):
            problems.append("loop closed before the restart")
        if final != best:
            problems.append(f"locked in band {final}")
        if not lock_us <= LOCK_LIMIT_S * 1e6:
            problems.append("no lock within 25 us of the return")
        if faults(bench, sample):
            problems.append("fault raised")

        # Log the placement
        room = room_pct(kept) if kept is not None else math.nan
        dropped += int(watch.dropped > 0)
        least_room = min(least_room, room)
        if rise is not None:
            worst_us = max(worst_us, lock_us)
        label = f"window {number} sample {offset}"
        text = (f"{label}: search kept band {kept} (room {room:.2f}%), windows dropped {watch.dropped}, "
                f"lock in band {final} {lock_us:.2f} us after the return")
        progress(case, text + (f", {'; '.join(problems)}" if problems else ""))
        if problems:
            misses.append(f"{label}: {'; '.join(problems)}")
    case["placements"] = len(placements)
    case["with_window_dropped"] = dropped
    case["missed"] = len(misses)
    case["least_room_pct"] = least_room
    case["worst_lock_after_return_us"] = worst_us
    case.check(not misses, f"{len(misses)} placements missed")
    if misses:
        case["misses"] = "; ".join(misses[:4]) + ("; ..." if len(misses) > 4 else "")


register("gap_in_search_tt", gap_case, corner="tt", seed=111, stage="search")
register("gap_in_search_ss_hot", gap_case, corner="ss_hot", seed=112, stage="search")
register("gap_in_calibration_tt", gap_case, corner="tt", seed=113, stage="calibration")


# Bad codes in lock
async def bad_codes_case(dut, case):
    bench, rise = await locked_bench(dut, "tt", ENABLE, options=noisy(21))
    if not check_lock(case, bench, rise):
        return
    await bench.run(64)
    start = len(bench.records)
    bench.dco.options.garble = 0.25
    await bench.run_for(10e-6, lambda b: not b.last.lock)
    await bench.run_for(10e-6, lambda b: b.last.lock)
    switched = bench.first(lambda record: bit(record.status, BANG_BANG_BIT), start)
    fell = bench.first(lambda record: not record.lock, start)
    relock = None if fell is None else lock_rise(bench, fell)
    case["switch_refs"] = None if switched is None else switched - start
    case["relock_us"] = None if relock is None else (bench.records[relock].time - bench.records[start].time) * 1e6
    case["loss_of_lock"] = int(status_seen(bench, LOSS_BIT, start))
    case["invalid_codes"] = await bench.read(INVALID_COUNT)
    case.check(switched is not None, "no switch to bang-bang")
    case.check(relock is not None, "no relock in bang-bang mode")
    case.check(not case.figures["loss_of_lock"], "loss of lock set")


register("bad_codes_in_lock", bad_codes_case)


# Forced mode change in lock
async def mode_change_case(dut, case):
    bench, rise = await locked_bench(dut, "tt", ENABLE | TDC, options=noisy(31))
    if not check_lock(case, bench, rise):
        return
    lsb_ps = 1e12 / (256 * bench.ref_hz)

    def mean_phase(references):
        end = len(bench.records)
        return sum(bench.phase_lsb(k) for k in range(end - references, end)) / references * lsb_ps

    await bench.run(512 + 64)
    tdc_ps = mean_phase(512)
    start = len(bench.records)
    await bench.write(CONTROL, ENABLE | BANG_BANG)
    await bench.run(16, lambda b: not b.last.lock)
    await bench.run_for(10e-6, lambda b: b.last.lock)
    fell = bench.first(lambda record: not record.lock, start)
    relock = None if fell is None else lock_rise(bench, fell)
    case["lock_fell"] = int(fell is not None)
    await bench.run(512 + 64)
    bang_ps = mean_phase(512)
    case["tdc_phase_ps"] = tdc_ps
    case["bang_bang_phase_ps"] = bang_ps
    case["move_ps"] = bang_ps - tdc_ps
    case["loss_of_lock"] = int(status_seen(bench, LOSS_BIT, start))
    case.check(relock is not None, "no lock after the mode change")
    case.check(abs(bang_ps - tdc_ps) < 10, "mean phase moved 10 ps or more")
    case.check(not case.figures["loss_of_lock"], "loss of lock set")


register("mode_change_in_lock", mode_change_case)


# Calibration out of range
async def cal_fail_case(dut, case, gain):
    bench = Bench(dut, table("tt"), options=noisy(41, gain=gain))
    await bench.reset()
    await bench.start(ENABLE | TDC)
    await bench.run_for(LOCK_LIMIT_S, lambda b: b.last.status & ((1 << CLOSED_BIT) | (1 << BAND_FAIL_BIT)))
    await bench.run(8)
    case["cal_fail"] = int(status_seen(bench, CAL_FAIL_BIT))
    case["band_fail"] = int(status_seen(bench, BAND_FAIL_BIT))
    case["scale"] = await bench.read(GAIN_SCALE_READ)
    case["fault"] = bench.last.fault
    case.check(case.figures["cal_fail"], "no cal_fail")
    case.check(case.figures["scale"] == SCALE_ONE, "gain scale not 64")


register("cal_fail_gain_0p3", cal_fail_case, gain=0.3)
register("cal_fail_gain_3", cal_fail_case, gain=3.0)


# Lock window against a 110 ppm ramp
async def ramp_case(dut, case):
    band, code, scale = lock_point("tt")
    bench = Bench(dut, table("tt"), options=frozen_at(40e6, 110))
    await manual_start(bench, ENABLE | MANUAL | TDC, band, round(code), scale)
    offset = bench.word_offset(len(bench.records) - 1, 2)
    bench.dco.shift_phase((-4.5 - offset) / 16)
    start = len(bench.records)
    await bench.run(640)
    offsets = [bench.word_offset(k, 2) for k in range(start, len(bench.records))]
    inside = sum(1 for value in offsets if -1 <= value < 1)
    case["start_lsb"] = offsets[0]
    case["end_lsb"] = offsets[-1]
    case["refs_in_window"] = inside
    case["lock"] = int(lock_rise(bench, start) is not None)
    case.check(offsets[0] < -1 and offsets[-1] > 1, "phase did not ramp through the window")
    case.check(not case.figures["lock"], "locked on a 110 ppm ramp")


register("ramp_110ppm", ramp_case)


# Bang-bang lock detection
async def bang_frozen_case(dut, case):
    band, code, scale = lock_point("tt")
    bench = Bench(dut, table("tt"), options=frozen_at(40e6, 1000, seed=51))
    await manual_start(bench, ENABLE | MANUAL | BANG_BANG, band, round(code), scale)
    start = len(bench.records)
    await bench.run_for(LOCK_LIMIT_S)
    case["refs"] = len(bench.records) - start
    case["lock"] = int(lock_rise(bench, start) is not None)
    case.check(not case.figures["lock"], "locked 1000 ppm off")


async def bang_pull_in_case(dut, case):
    band, code, scale = lock_point("tt")
    tuning = table("tt")
    fine = round(code)
    ppm = (16 * 40e6 * (1 + 150e-6) / tuning.frequency(band, fine) - 1) * 1e6
    bench = Bench(dut, tuning, options=noisy(52, ppm=ppm))
    await manual_start(bench, ENABLE | MANUAL | BANG_BANG, band, fine, scale, start_wait=80)
    start = len(bench.records) - 1
    case["start_ppm"] = (bench.dco.frequency() / (16 * 40e6) - 1) * 1e6
    await bench.run_for(LOCK_LIMIT_S, lambda b: b.last.lock)
    rise = lock_rise(bench, start)
    budget_us = 5.0 + 3.2
    if check_lock(case, bench, rise):
        case["from_close_us"] = (bench.records[rise].time - bench.records[start].time) * 1e6
        case.check(case.figures["from_close_us"] <= budget_us, f"pull-in and window over {budget_us} us")


register("bang_bang_frozen_1000ppm", bang_frozen_case)
register("bang_bang_pull_in_150ppm", bang_pull_in_case)


# Count-only gain measurement
async def count_only_gain_case(dut, case, lsb):
    tuning = table("tt")
    options = noisy(60 + lsb, stuck_high=STUCK_HIGH, stuck_low=STUCK_LOW)
    bench = Bench(dut, tuning, options=options)
    codes = []

    # Put the DCO lsb off as calibration starts, and log the codes it measures
    def watch(bench):
        if known(dut.cal_run):
            if not codes:
                bench.dco.options.ppm = lsb / 256 * 1e6
            codes.append(bench.last.fine)

    bench.hooks.append(watch)
    await bench.reset()
    await bench.start(ENABLE | BANG_BANG)
    await bench.run_for(LOCK_LIMIT_S, lambda b: bit(b.last.status, CLOSED_BIT))
    await bench.run(4)
    scale = await bench.read(GAIN_SCALE_READ)
    band = bench.last.band
    case["band"] = band
    case["scale"] = scale
    if not case.check(codes and bit(bench.last.status, CLOSED_BIT), "calibration did not finish"):
        return
    spans = [code for code in codes if code + 64 in codes]
    if not case.check(spans, f"no 64-code span among codes {sorted(set(codes))[:8]}"):
        return
    low = min(spans)
    hertz = (tuning.frequency(band, low + 64) - tuning.frequency(band, low)) / 64
    true_gain = hertz * (1 + lsb / 256) / (16 * 40e6) * 256
    read_gain = 0.128 * SCALE_ONE / scale
    settled = tuning.code_for(band, 16 * 40e6 / (1 + lsb / 256))
    first = low + 32
    case["span_codes"] = f"{low}-{low + 64}"
    case["gain_error_pct"] = (read_gain / true_gain - 1) * 100
    case["first_code"] = first
    case["closing_code"] = bench.last.fine
    case["expected_code"] = round(settled, 1)
    case["cal_fail"] = int(status_seen(bench, CAL_FAIL_BIT))
    case.check(abs(case.figures["gain_error_pct"]) <= 20, "gain more than 20% off")
    case.check(abs(settled - first) < 2 or (bench.last.fine - first) * (settled - first) > 0,
               "correction of the wrong sign")
    case.check(abs(bench.last.fine - settled) <= max(4, 0.2 * abs(settled - first)), "correction off")


for lsb in (3, -3, 5, -5, 10, -10):
    register(f"count_only_gain_{'plus' if lsb > 0 else 'minus'}_{abs(lsb)}", count_only_gain_case, lsb=lsb)


# Fine code at its clamp
async def clamp_slip_case(dut, case):
    bench, rise = await locked_bench(dut, "tt", ENABLE, options=noisy(71))
    if not check_lock(case, bench, rise):
        return
    await bench.run(64)
    fines = [record.fine for record in bench.records[-64:]]
    code = round(sum(fines) / len(fines))
    start = len(bench.records)
    now = bench.time
    bench.dco.options.clamp = (0, code + 8)
    bench.dco.options.ramp = (now, now + 2e-6, -20000)
    await bench.run_for(15e-6, lambda b: bit(b.last.status, LOSS_BIT))
    lost = bench.first(lambda record: bit(record.status, LOSS_BIT), start)
    case["lock_code"] = code
    if not case.check(lost is not None, "no loss of lock"):
        return
    case["loss_us"] = (bench.records[lost].time - now) * 1e6
    await bench.run_for(LOCK_LIMIT_S, lambda b: b.last.lock)
    relock = lock_rise(bench, lost)
    searched = any(record.fine == 128 and record.band != bench.records[start].band
                   for record in bench.records[lost:])
    case["search_again"] = int(searched)
    case.check(searched, "no band search after the loss")
    if case.check(relock is not None, "no relock"):
        case["relock_us"] = (bench.records[relock].time - bench.records[lost].time) * 1e6
        case["new_band"] = bench.records[relock].band
        case["new_fine"] = bench.records[relock].fine
        case["relock_ppm"] = bench.mean_ppm(relock)


register("clamp_slip_2pct", clamp_slip_case)


# Reference stopped
async def reference_stop_case(dut, case):
    bench, rise = await locked_bench(dut, "tt", ENABLE, options=noisy(81))
    if not check_lock(case, bench, rise):
        return
    await bench.run(40)
    watcher = bench.watch_lock()
    stop = bench.edge
    bench.stop_reference(stop, 2e-6)
    await bench.run_for(2e-6)
    falls = [time for time, value in bench.lock_changes if not value and time >= stop]
    back = len(bench.records)
    await bench.run_for(LOCK_LIMIT_S, lambda b: b.last.lock)
    watcher.cancel()
    relock = lock_rise(bench, back)
    case["reference_lost"] = int(status_seen(bench, REFERENCE_LOST_BIT, back))
    if case.check(falls, "lock did not fall"):
        case["fall_us"] = (falls[0] - stop) * 1e6
        case.check(case.figures["fall_us"] <= 0.25, "lock fell later than 0.25 us")
    if case.check(relock is not None, "no relock"):
        case["relock_us"] = (bench.records[relock].time - bench.records[back].time) * 1e6
    case.check(case.figures["reference_lost"], "reference lost not flagged")


register("reference_stop_2us", reference_stop_case)


# Ring latched after start
async def ring_latch_case(dut, case):
    bench = Bench(dut, table("tt"), options=noisy(91))
    await bench.reset()
    bench.dco.options.latch_at = bench.time + 2.6e-6
    bench.dco.latch_pending = True
    await bench.start(ENABLE)
    await bench.run_for(LOCK_LIMIT_S, lambda b: b.last.lock)
    rise = lock_rise(bench)
    case["latched"] = int(not bench.dco.latch_pending)
    case["start_pulses"] = bench.dco.restarts
    case["restart_flag"] = int(status_seen(bench, RESTART_BIT))
    case.check(case.figures["latched"], "ring never latched")
    case.check(bench.dco.restarts >= 1, "no start pulse")
    check_lock(case, bench, rise)


register("ring_latched", ring_latch_case)


# Long lock with sampler noise
def flop_runs(flops):
    """Lengths of the runs of one phase 2 level, in references"""
    runs = []
    for index, flop in enumerate(flops):
        if index and flop == flops[index - 1]:
            runs[-1] += 1
        else:
            runs.append(1)
    return runs


async def long_lock_case(dut, case, control=ENABLE, seed=101, count_only=False):
    options = noisy(seed)
    if count_only:
        options.stuck_high, options.stuck_low = STUCK_HIGH, STUCK_LOW
    bench, rise = await locked_bench(dut, "tt", control, options=options)
    if not check_lock(case, bench, rise):
        return
    gains = watch_gains(bench)
    flops = []
    bench.hooks.append(lambda b: flops.append(known(b.dut.phase2)))
    mode = bit(bench.last.status, BANG_BANG_BIT)
    start = len(bench.records)
    await bench.run(10000)
    records = bench.records[start:]
    case["refs"] = len(records)
    case["lock_gain_refs"] = sum(gains[k] for k in range(start, len(bench.records)))
    case["unlocked_refs"] = sum(1 for record in records if not record.lock)
    case["loss_of_lock"] = int(status_seen(bench, LOSS_BIT, start))
    case["bang_bang"] = int(status_seen(bench, BANG_BANG_BIT, start))
    case["invalid_codes"] = await bench.read(INVALID_COUNT)
    worst = max(abs(bench.phase_lsb(k)) for k in range(start, len(bench.records)))
    case["worst_phase_lsb"] = worst
    runs = flop_runs(flops)
    case["longest_flop_run"] = max(runs)
    progress(case, "phase 2 runs " + " ".join(f"{length}:{runs.count(length)}" for length in sorted(set(runs))))
    case.check(not case.figures["unlocked_refs"], "lock fell")
    case.check(not case.figures["loss_of_lock"], "loss of lock set")
    case.check(not any(bit(record.status, BANG_BANG_BIT) != mode for record in records), "mode changed")
    case.check(case.figures["lock_gain_refs"] == len(records), "acquisition gains in use in lock")


register("locked_10k_noise", long_lock_case)
register("locked_10k_noise_count_only", long_lock_case, seed=102, count_only=True)
register("locked_10k_noise_bang_bang", long_lock_case, control=ENABLE | BANG_BANG, seed=103)


# Integrator step for e = +1 and -1
async def integrator_case(dut, case, corner, scale):
    band, code, table_scale = lock_point(corner)
    bench = Bench(dut, table(corner), options=frozen_at(40e6, 0))
    await manual_start(bench, ENABLE | MANUAL | TDC, band, round(code), scale)
    integrator = dut.filter.integrator
    fraction_bits = len(integrator) - 8
    steps = {}
    for sign in (1, -1):
        offset = bench.word_offset(len(bench.records) - 1, 2)
        bench.dco.shift_phase(((0.5 if sign > 0 else -0.5) - offset) / 16)
        await bench.run(6)
        values = []
        for _ in range(12):
            await bench.run(1)
            values.append(int(integrator.value))
        changes = {b - a for a, b in zip(values, values[1:])}
        case.check(len(changes) == 1, f"steps for e = {sign:+d} vary: {sorted(changes)}")
        steps[sign] = sorted(changes)[0] if changes else 0
    ideal = TDC_INTEGRAL_RESET * scale * 2 ** fraction_bits / 65536
    case["scale"] = scale
    case["table_scale"] = table_scale
    case["step_plus"] = steps[1]
    case["step_minus"] = steps[-1]
    case["ideal"] = -ideal
    case.check(steps[1] == -steps[-1], "steps not equal and opposite")
    case.check(abs(-steps[1] - ideal) <= 0.05 * ideal, "step more than 5% from ki*s")


register("integrator_step_tt", integrator_case, corner="tt", scale=62)
register("integrator_step_ss_hot", integrator_case, corner="ss_hot", scale=84)
register("integrator_step_ff_cold", integrator_case, corner="ff_cold", scale=55)


# Gain sets before and after lock
ACQUISITION_GAINS = {False: (6, 6), True: (8, 24)}
WRITTEN_LOCK_GAINS = {False: (11, 3), True: (19, 7)}
MODE_NAMES = {False: "tdc", True: "bang_bang"}
STEP_SCALE = 61


def filter_terms(bang_bang, in_lock, scale, error):
    """P and I for one update in 2^-19 code, from the gains the case wrote"""
    if in_lock:
        proportional, integral = WRITTEN_LOCK_GAINS[bang_bang]
        return proportional * scale * 64 * error, integral * scale * error
    proportional, integral = ACQUISITION_GAINS[bang_bang]
    return proportional * scale * 512 * error, integral * scale * 8 * error


class FilterWatch:
    """Check every filter update against the set that lock_gains selected before its edge"""

    def __init__(self, bench, scale):
        self.scale = scale
        self.held = None
        self.steps = {}
        self.updates = []
        self.mismatches = []
        bench.hooks.append(self.hook)

    def hook(self, bench):
        dut = bench.dut
        integrator = int(dut.filter.integrator.value)
        level = int(dut.filter.level.value)
        held = self.held
        self.held = (known(dut.closed), known(dut.bang_bang), known(dut.lock_gains),
                     dut.phase_error.value.to_signed(), known(dut.phase2), known(dut.valid), integrator)
        if held is None or not held[0] or not known(dut.closed):
            return
        _, bang_bang, in_lock, error, phase2, valid, before = held
        if bang_bang:
            error = 1 if phase2 else -1
        elif not valid:
            if integrator != before:
                self.mismatches.append(f"ref {len(bench.records) - 1}: invalid code moved the integrator")
            return
        proportional, integral = filter_terms(bool(bang_bang), bool(in_lock), self.scale, error)
        index = len(bench.records) - 1
        self.updates.append((index, bool(bang_bang), bool(in_lock), error))
        if abs(error) == 1:
            self.steps.setdefault((bool(bang_bang), bool(in_lock), error), set()).add(integrator - before)
        if integrator != before - integral or level != integrator - proportional:
            self.mismatches.append(f"ref {index}: integrator step {integrator - before}, level "
                                   f"{level - integrator} for e {error:+d} with lock_gains {in_lock}")

    def report(self, case, bang_bang):
        name = MODE_NAMES[bang_bang]
        for in_lock, label in ((False, "acquisition"), (True, "lock")):
            ideal = filter_terms(bang_bang, in_lock, self.scale, 1)[1]
            case[f"{name}_{label}_ideal"] = -ideal
            for error, sign in ((1, "plus"), (-1, "minus")):
                seen = sorted(self.steps.get((bang_bang, in_lock, error), ()))
                case[f"{name}_{label}_step_{sign}"] = "/".join(map(str, seen)) or "none"
                case.check(seen == [-error * ideal],
                           f"{name} {label} step for e = {error:+d} is {seen}, not {-error * ideal}")

    def check(self, case):
        case["filter_updates"] = len(self.updates)
        case["filter_mismatches"] = len(self.mismatches)
        if self.mismatches:
            case["first_mismatch"] = self.mismatches[0]
        case.check(not self.mismatches, "filter update off the gain set in use")


async def gain_page_writes(bench, control):
    """Write the case's in-lock gains on the gain page and read both pages back"""
    values = [*WRITTEN_LOCK_GAINS[False], *WRITTEN_LOCK_GAINS[True]]
    await bench.write(CONTROL, control | GAIN_PAGE)
    for offset, value in enumerate(values):
        await bench.write(TDC_PROPORTIONAL + offset, value)
    lock_page = [await bench.read(TDC_PROPORTIONAL + offset) for offset in range(4)]
    await bench.write(CONTROL, control)
    acquisition_page = [await bench.read(TDC_PROPORTIONAL + offset) for offset in range(4)]
    return lock_page == values and acquisition_page == [*ACQUISITION_GAINS[False], *ACQUISITION_GAINS[True]]


def set_phase(bench, lsb, target=2):
    """Put the DCO lsb from the target at the next reference edge"""
    offset = bench.word_offset(len(bench.records) - 1, target)
    bench.dco.shift_phase((lsb - offset) / 16)


async def frozen_manual_start(dut, case, control, count_only=False):
    band, code, _ = lock_point("tt")
    stuck = {"stuck_high": STUCK_HIGH, "stuck_low": STUCK_LOW} if count_only else {}
    bench = Bench(dut, table("tt"), options=frozen_at(40e6, 0, **stuck))
    await manual_start(bench, control, band, round(code), STEP_SCALE)
    case.check(await gain_page_writes(bench, control), "gain pages did not read back as written")
    return bench


async def alternate(bench, references, block=8, first=0.5):
    """Hold the phase half an LSB either side of the lock point, changing side every block references"""
    for count in range(0, references, block):
        set_phase(bench, first if count // block % 2 == 0 else -first)
        await bench.run(min(block, references - count))


def same_edge(case, bench, gains, since, rising, label):
    """Edges at which lock and lock_gains first take the value rising, and whether they agree"""
    lock_edge = bench.first(lambda record: bool(record.lock) == rising, since)
    gains_edge = next((k for k in range(since, len(bench.records)) if bool(gains.get(k)) == rising), None)
    case[f"{label}_ref"] = None if lock_edge is None else lock_edge - since
    case[f"{label}_gains_ref"] = None if gains_edge is None else gains_edge - since
    if case.check(lock_edge is not None, f"lock did not {'rise' if rising else 'fall'} ({label})"):
        case.check(gains_edge == lock_edge, f"lock_gains and lock apart ({label})")
    return lock_edge


async def gain_step_case(dut, case, bang_bang):
    control = ENABLE | MANUAL | (BANG_BANG if bang_bang else TDC)
    bench = await frozen_manual_start(dut, case, control)
    gains = watch_gains(bench)
    watch = FilterWatch(bench, STEP_SCALE)
    start = len(bench.records)
    await alternate(bench, 320)
    same_edge(case, bench, gains, start, True, "lock")
    case["scale"] = STEP_SCALE
    watch.report(case, bang_bang)
    watch.check(case)


register("lock_gain_step_tdc", gain_step_case, bang_bang=False)
register("lock_gain_step_bang_bang", gain_step_case, bang_bang=True)


# Mean phase across the gain step at lock
# The DCO sits at 16 f_ref at the preset code, so both windows see a settled loop and not the tail of
# acquisition, which a cold start still carries through the lock window.
async def gain_phase_case(dut, case, control, seed):
    band, code, scale = lock_point("tt")
    tuning = table("tt")
    fine = round(code)
    ppm = (16 * 40e6 / tuning.frequency(band, fine) - 1) * 1e6
    bench = Bench(dut, tuning, options=noisy(seed, ppm=ppm))
    gains = watch_gains(bench)
    await manual_start(bench, control, band, fine, scale, start_wait=80)
    set_phase(bench, 0.3)
    await bench.run_for(LOCK_LIMIT_S, lambda b: b.last.lock)
    rise = lock_rise(bench)
    if not case.check(rise is not None, "no lock"):
        return
    case["lock_us"] = bench.since_reset_us(rise)
    window = 128
    await bench.run(window + 4)
    lsb_ps = 1e12 / (256 * bench.ref_hz)
    before = sum(bench.phase_lsb(k) for k in range(rise - window, rise)) / window * lsb_ps
    after = sum(bench.phase_lsb(k) for k in range(rise + 1, rise + 1 + window)) / window * lsb_ps
    case["gains_at_lock"] = gains.get(rise)
    case["phase_before_ps"] = before
    case["phase_after_ps"] = after
    case["move_ps"] = after - before
    case.check(gains.get(rise) == 1 and not gains.get(rise - 1), "in-lock gains not taken at the lock edge")
    case.check(all(gains[k] for k in range(rise, len(bench.records))), "in-lock gains left after lock")
    case.check(abs(after - before) < 10, "mean phase moved 10 ps or more")


register("lock_gain_phase_tdc", gain_phase_case, control=ENABLE | MANUAL | TDC, seed=111)
register("lock_gain_phase_bang_bang", gain_phase_case, control=ENABLE | MANUAL | BANG_BANG, seed=112)


# Acquisition gains back on a loss of lock and on a mode change
async def return_on_loss_case(dut, case):
    bench = await frozen_manual_start(dut, case, ENABLE | MANUAL | TDC)
    gains = watch_gains(bench)
    watch = FilterWatch(bench, STEP_SCALE)
    start = len(bench.records)
    await alternate(bench, 160)
    same_edge(case, bench, gains, start, True, "lock")

    # Put every second reference 9.5 LSB late, so that no two errors in a row are large
    spoiled = len(bench.records)
    for count in range(200):
        set_phase(bench, (0.5, 9.5, -0.5, 9.5)[count % 4])
        await bench.run(1)
        if bit(bench.last.status, LOSS_BIT):
            break
    fell = same_edge(case, bench, gains, spoiled, False, "loss")
    case["loss_flag"] = int(status_seen(bench, LOSS_BIT, spoiled))
    case.check(case.figures["loss_flag"], "loss of lock not flagged")
    if fell is not None:
        case["gains_before_loss"] = gains.get(fell - 1)
        case.check(gains.get(fell - 1) == 1, "in-lock gains not in use up to the loss")
        await bench.run(4)
        after = [update for update in watch.updates if update[0] > fell]
        case.check(after and not any(update[2] for update in after), "in-lock gains in use after the loss")

    # Relock near the lock point
    again = len(bench.records)
    await alternate(bench, 160)
    same_edge(case, bench, gains, again, True, "relock")
    watch.report(case, False)
    watch.check(case)


async def return_on_mode_case(dut, case):
    bench = await frozen_manual_start(dut, case, ENABLE | MANUAL | TDC)
    gains = watch_gains(bench)
    watch = FilterWatch(bench, STEP_SCALE)
    start = len(bench.records)
    await alternate(bench, 160)
    same_edge(case, bench, gains, start, True, "tdc_lock")

    # Force bang-bang mode, lock again, then force TDC mode
    for mode, label in ((BANG_BANG, "to_bang_bang"), (TDC, "to_tdc")):
        changed = len(bench.records)
        await bench.write(CONTROL, ENABLE | MANUAL | mode)
        await alternate(bench, 16)
        fell = same_edge(case, bench, gains, changed, False, label)
        if fell is not None:
            after = [update for update in watch.updates if fell < update[0] <= fell + 8]
            case.check(after and not any(update[2] for update in after),
                       f"in-lock gains in use after the mode change ({label})")
        relock = len(bench.records)
        await alternate(bench, 160)
        same_edge(case, bench, gains, relock, True, f"{label}_relock")
    case["loss_flag"] = int(status_seen(bench, LOSS_BIT, start))
    case.check(not case.figures["loss_flag"], "loss of lock set")
    watch.report(case, False)
    watch.report(case, True)
    watch.check(case)


# The acquisition gains come back on two references in a row with |e| > 4 (more than 2 LSB off)
LARGE_ERROR = 4
FAR_LSB = 2.5
NEAR_LSB = 1.5


async def return_on_error_case(dut, case, bang_bang):
    control = ENABLE | MANUAL | (BANG_BANG if bang_bang else TDC)
    bench = await frozen_manual_start(dut, case, control)
    gains = watch_gains(bench)
    errors = {}
    bench.hooks.append(lambda b: errors.__setitem__(len(b.records) - 1, b.dut.phase_error.value.to_signed()))
    start = len(bench.records)
    await alternate(bench, 160)
    same_edge(case, bench, gains, start, True, "lock")

    # One reference just over the threshold, and two just under it, must leave the in-lock gains alone
    single = len(bench.records)
    set_phase(bench, FAR_LSB)
    await bench.run(1)
    await alternate(bench, 16)
    for _ in range(2):
        set_phase(bench, NEAR_LSB)
        await bench.run(1)
    await alternate(bench, 16)
    case["single_far_cleared"] = int(not all(gains[k] for k in range(single, len(bench.records))))
    case.check(not case.figures["single_far_cleared"], "one large error or two small ones cleared the in-lock gains")

    # Two in a row bring back the acquisition gains, and 128 references near the lock point restore them
    double = len(bench.records)
    for _ in range(2):
        set_phase(bench, FAR_LSB)
        await bench.run(1)
    await alternate(bench, 200)
    cleared = next((k for k in range(double, len(bench.records)) if not gains[k]), None)
    if not case.check(cleared is not None, "two large errors left the in-lock gains"):
        return
    back = next((k for k in range(cleared, len(bench.records)) if gains[k]), None)
    case["large_errors"] = f"{errors[cleared - 2]}/{errors[cleared - 1]}"
    case["cleared_ref"] = cleared - double
    case["regain_refs"] = None if back is None else back - cleared
    case.check(abs(errors[cleared - 2]) > LARGE_ERROR and abs(errors[cleared - 1]) > LARGE_ERROR
               and abs(errors[cleared - 3]) <= LARGE_ERROR,
               "acquisition gains not back at the edge of the second large error")
    case.check(back is not None and back - cleared == 128, "in-lock gains not back after exactly 128 references")
    case["unlocked_refs"] = sum(1 for record in bench.records[single:] if not record.lock)
    case["loss_flag"] = int(status_seen(bench, LOSS_BIT, start))
    case.check(not case.figures["unlocked_refs"], "lock fell")
    case.check(not case.figures["loss_flag"], "loss of lock set")


register("gain_return_loss_of_lock", return_on_loss_case)
register("gain_return_large_error_tdc", return_on_error_case, bang_bang=False)
register("gain_return_large_error_bang_bang", return_on_error_case, bang_bang=True)
register("gain_return_mode_change", return_on_mode_case)


# With every code invalid, the phase 2 flop held for 12 references also brings back the acquisition gains
RUN_REFS = 12
HELD_LSB = 0.5
COUNT_FAR_LSB = -9.5
RETURN_REFS = 128


class RuleWatch:
    """Gain set, e, phase 2 flop and lock window as lock_detect takes them at each later edge"""

    def __init__(self, bench):
        self.gains = {}
        self.errors = {}
        self.flops = {}
        self.windows = {}
        bench.hooks.append(self)

    def __call__(self, bench):
        dut = bench.dut
        index = len(bench.records) - 1
        self.gains[index] = known(dut.lock_gains)
        self.errors[index + 1] = dut.phase_error.value.to_signed()
        self.flops[index + 1] = known(dut.phase2)
        self.windows[index + 1] = known(dut.lock_detector.window_good)

    def run_before(self, index):
        """References in the run of one flop level that lock_detect has seen at edge index"""
        length = 1
        while index - length in self.flops and self.flops[index - length] == self.flops[index]:
            length += 1
        return length


async def hold_run(bench, references, side=HELD_LSB):
    for _ in range(references):
        set_phase(bench, side)
        await bench.run(1)


async def far_pair(bench, lsb=COUNT_FAR_LSB):
    for _ in range(2):
        set_phase(bench, lsb)
        await bench.run(1)


def judge_return(case, watch, since, rule):
    """Where the rule cleared the in-lock gains, and whether they came back on the lock window"""
    gains = watch.gains
    end = max(gains) + 1
    cleared = next((k for k in range(since, end) if not gains[k]), None)
    if not case.check(cleared is not None, f"{rule} rule left the in-lock gains"):
        return None
    case[f"{rule}_cleared_ref"] = cleared - since
    if rule == "run":
        run = watch.run_before(cleared)
        case["run_at_clear"] = run
        case.check(run == RUN_REFS, f"acquisition gains back on a run of {run}, not {RUN_REFS}")
        case.check(all(abs(watch.errors[k]) <= LARGE_ERROR for k in range(cleared - run + 1, cleared + 1)),
                   "e over 4 during the run")
    else:
        case["far_errors"] = f"{watch.errors[cleared - 1]}/{watch.errors[cleared]}"
        case.check(abs(watch.errors[cleared - 1]) > LARGE_ERROR and abs(watch.errors[cleared]) > LARGE_ERROR
                   and abs(watch.errors[cleared - 2]) <= LARGE_ERROR and watch.run_before(cleared) < RUN_REFS,
                   "acquisition gains not back at the edge of the second large error")

    # The in-lock gains return on the 128th edge in a row that passes the lock window
    back = next((k for k in range(cleared, end) if gains[k]), None)
    if not case.check(back is not None, f"in-lock gains did not return after the {rule} rule"):
        return None
    broken = [k for k in range(cleared + 1, back) if not watch.windows[k]]
    start = broken[-1] if broken else cleared
    case[f"{rule}_regain_refs"] = back - cleared
    case.check(back - start == RETURN_REFS and all(watch.windows[k] for k in range(start + 1, back + 1)),
               f"in-lock gains back {back - start} references after the {rule} rule's window, not {RETURN_REFS}")
    return back


async def return_order_case(dut, case, order):
    bench = await frozen_manual_start(dut, case, ENABLE | MANUAL | BANG_BANG, count_only=True)
    watch = RuleWatch(bench)
    start = len(bench.records)
    await alternate(bench, 160)
    locked = lock_rise(bench, start)
    if not case.check(locked is not None, "no lock"):
        return
    case["lock_ref"] = locked - start

    # Fire each rule in turn from the in-lock gains, leaving the flop toggling in between
    # Each rule starts with the flop low, and both stimuli read it high, so no run is longer than the rule's.
    since = len(bench.records)
    for rule in order:
        case.check(all(watch.gains[k] for k in range(max(locked, since - 64), since)),
                   f"in-lock gains not in use before the {rule} rule")
        if rule == "run":
            await hold_run(bench, RUN_REFS + 2)
        else:
            await far_pair(bench)
        await alternate(bench, 200, first=-HELD_LSB)
        if judge_return(case, watch, since, rule) is None:
            return
        since = len(bench.records)

    case["invalid_codes"] = await bench.read(INVALID_COUNT)
    case["unlocked_refs"] = sum(1 for record in bench.records[locked:] if not record.lock)
    case["loss_flag"] = int(status_seen(bench, LOSS_BIT, start))
    case.check(case.figures["invalid_codes"] == 255, "codes not all invalid")
    case.check(not case.figures["unlocked_refs"], "lock fell")
    case.check(not case.figures["loss_flag"], "loss of lock set")


async def run_valid_codes_case(dut, case):
    bench = await frozen_manual_start(dut, case, ENABLE | MANUAL | BANG_BANG)
    watch = RuleWatch(bench)
    start = len(bench.records)
    await alternate(bench, 160)
    locked = lock_rise(bench, start)
    if not case.check(locked is not None, "no lock"):
        return

    # A run twice the rule's length leaves the in-lock gains alone where the codes are valid
    held = len(bench.records)
    await hold_run(bench, 2 * RUN_REFS)
    await alternate(bench, 32, first=-HELD_LSB)
    case["longest_run"] = max(watch.run_before(k) for k in range(held, len(bench.records)))
    case["acquisition_refs"] = sum(1 for k in range(held, len(bench.records)) if not watch.gains[k])
    case["unlocked_refs"] = sum(1 for record in bench.records[locked:] if not record.lock)
    case.check(case.figures["longest_run"] >= 2 * RUN_REFS, "flop did not hold its level")
    case.check(not case.figures["acquisition_refs"], "a run with valid codes brought back the acquisition gains")
    case.check(not case.figures["unlocked_refs"], "lock fell")


register("gain_return_run_then_large_error", return_order_case, order=("run", "far"))
register("gain_return_large_error_then_run", return_order_case, order=("far", "run"))
register("gain_return_run_valid_codes", run_valid_codes_case)


# Steps in lock held by the return to acquisition gains
RETURN_WATCH_REFS = 1200


async def step_in_lock_case(dut, case, control, seed, hertz=0.0, seconds=0.0, count_only=False, gain=1.0):
    options = noisy(seed)
    if count_only:
        options.stuck_high, options.stuck_low = STUCK_HIGH, STUCK_LOW
    bench = Bench(dut, table("tt"), options=options)
    gains = watch_gains(bench)
    await bench.reset()
    await bench.start(control)
    await bench.run_for(LOCK_LIMIT_S + 5e-6, lambda b: b.last.lock)
    rise = lock_rise(bench)
    if not check_lock(case, bench, rise):
        return

    # Move the loop's gain off the calibrated one, then let it settle at the in-lock gains
    if gain != 1.0:
        bench.scale_gain(gain)
        case["gain"] = gain
    await bench.run(256)
    mode = bit(bench.last.status, BANG_BANG_BIT)
    target = known(dut.target)
    start = len(bench.records)
    step_time = bench.edge
    bench.step_frequency(hertz)
    bench.step_reference(seconds)

    def returned(b):
        index = len(b.records) - 1
        return gains[index] and not all(gains[k] for k in range(start, index))

    await bench.run(RETURN_WATCH_REFS, returned)
    await bench.run(64)
    dropped = next((k for k in range(start, len(bench.records)) if not gains[k]), None)
    back = None if dropped is None else next((k for k in range(dropped, len(bench.records)) if gains[k]), None)
    case["gains_before"] = gains[start - 1]
    if count_only:
        case["bang_bang"] = mode
        case.check(mode, "not in bang-bang mode before the step")
    case["acquisition_refs"] = None if dropped is None else dropped - start
    case["acquisition_us"] = None if dropped is None else (bench.records[dropped].time - step_time) * 1e6
    case["lock_gains_us"] = None if back is None else (bench.records[back].time - step_time) * 1e6
    offsets = [abs(bench.word_offset(k, target)) for k in range(start, len(bench.records))]
    case["worst_offset_lsb"] = max(offsets)
    case["refs_over_8_lsb"] = sum(1 for offset in offsets if offset > 8)
    case["unlocked_refs"] = sum(1 for record in bench.records[start:] if not record.lock)
    case["loss_of_lock"] = int(status_seen(bench, LOSS_BIT, start))
    case["mode_changed"] = int(any(bit(record.status, BANG_BANG_BIT) != mode for record in bench.records[start:]))
    case.check(gains[start - 1] == 1, "in-lock gains not in use before the step")
    case.check(dropped is not None, "acquisition gains did not come back")
    case.check(back is not None, "in-lock gains did not return")
    case.check(not case.figures["unlocked_refs"], "lock fell")
    case.check(not case.figures["loss_of_lock"], "loss of lock set")
    case.check(not case.figures["mode_changed"], "mode changed")


register("lock_frequency_step_tdc_1p5mhz", step_in_lock_case, control=ENABLE | TDC, seed=121, hertz=1.5e6)
register("lock_frequency_step_bang_bang_0p5mhz", step_in_lock_case, control=ENABLE | BANG_BANG, seed=122,
         hertz=0.5e6)
register("lock_reference_step_5ns", step_in_lock_case, control=ENABLE | TDC, seed=123, seconds=5e-9)


# A 0.5 MHz step in bang-bang mode, with every code invalid and with valid codes, off the calibrated gain
seed = 140
for count_only in (True, False):
    for hertz in (0.5e6, -0.5e6):
        for gain in (0.8, 1.2):
            seed += 1
            name = (f"lock_frequency_step_{'count_only' if count_only else 'bang_bang'}_"
                    f"{'plus' if hertz > 0 else 'minus'}_0p5mhz_gain_{gain:.1f}".replace(".", "p"))
            register(name, step_in_lock_case, control=ENABLE if count_only else ENABLE | BANG_BANG, seed=seed,
                     hertz=hertz, count_only=count_only, gain=gain)
register("lock_frequency_step_count_only_plus_0p5mhz", step_in_lock_case, control=ENABLE, seed=149, hertz=0.5e6,
         count_only=True)
register("lock_frequency_step_count_only_minus_0p5mhz", step_in_lock_case, control=ENABLE, seed=150, hertz=-0.5e6,
         count_only=True)

# Cold starts on the measured DCO points
import json
import math
import os
import sys
import traceback
from pathlib import Path

import cocotb

BENCHES = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(BENCHES / "logic"), str(BENCHES)]

from dco_model import Dco  # noqa: E402
from harness import BAND_FAIL_BIT, BANG_BANG_BIT, CAL_FAIL_BIT, GAIN_SCALE_READ, LOSS_BIT, Bench  # noqa: E402
from test_pll_ctrl import (COLD_CONTROLS, PPM_LIMIT, STUCK_HIGH, STUCK_LOW, held_rise, lock_rise,  # noqa: E402
                           noisy, status_seen)
from tuning_points import MissingPoint, read_points, requested  # noqa: E402

REF_HZ = 40e6
WATCH_S = 40e-6

# Calibration's windows must read the DCO at measured codes, within this many, or the chord it
# measures is only an interpolation between the table's points
CAL_CODE_SLACK = 2
CAL_MEASURING = (2, 3)
SEEDS = {"tdc": 201, "count_only": 202, "bang_bang": 203}


class MeasuredDco(Dco):
    def frequency_of(self, level, time):
        # Read the table at the level alone, since the base class also reads code 128 for its gain option
        try:
            hz = self.table.frequency(self.band, level)
        except MissingPoint as missing:
            raise requested(self.table, self.band, round(self.code), missing) from None
        return hz * (1 + 1e-6 * self.offset_ppm(time))


def calibration_points(bench):
    """Stop where calibration measures a code that the table holds no point near"""
    if int(bench.dut.calibration.state.value) in CAL_MEASURING:
        record = bench.records[-1]
        if not any(abs(record.fine - code) <= CAL_CODE_SLACK for code in bench.table.codes(record.band)):
            raise MissingPoint(record.band, record.fine)


def write(entry):
    with open(os.environ["LOCK_RESULTS"], "a") as stream:
        stream.write(json.dumps(entry) + "\n")


def failures(bench, mode, rise, ppm):
    reasons = []
    if rise is None:
        reasons.append(f"no lock held at {WATCH_S * 1e6:.0f} us")
    elif not abs(ppm) < PPM_LIMIT:
        reasons.append(f"DCO {ppm:.0f} ppm off over the lock window")
    if status_seen(bench, LOSS_BIT):
        reasons.append("loss of lock")
    if status_seen(bench, BAND_FAIL_BIT):
        reasons.append("band_fail")
    if status_seen(bench, CAL_FAIL_BIT):
        reasons.append("cal_fail")
    if mode == "tdc" and status_seen(bench, BANG_BANG_BIT):
        reasons.append("fell back to bang-bang")
    if mode != "tdc" and not status_seen(bench, BANG_BANG_BIT):
        reasons.append("bang-bang never in use")
    return "; ".join(reasons) or None


async def cold_start(dut, mode):
    table = read_points(os.environ["LOCK_TABLE"])
    options = noisy(SEEDS[mode])
    if mode == "count_only":
        options.stuck_high, options.stuck_low = STUCK_HIGH, STUCK_LOW
    bench = Bench(dut, table, REF_HZ, options)
    bench.dco = MeasuredDco(table, options)
    bench.dco.time = bench.time
    if os.environ.get("LOCK_CALIBRATION_POINTS") == "1":
        bench.hooks.append(calibration_points)
    entry = {"mode": mode, "missing": None}

    # Run from reset to the end of the watch, stopping where the table has no point
    # Lock counts only where it holds to the end, since a bang-bang loop can lock on a boundary and lose it.
    try:
        await bench.reset()
        await bench.start(COLD_CONTROLS[mode])
        await bench.run_for(WATCH_S - (bench.time - bench.reset_time))
        rise = held_rise(bench)
        first = lock_rise(bench)
        scale = await bench.read(GAIN_SCALE_READ)
        cal_low = int(dut.calibration.low_code.value)
    except MissingPoint as missing:
        entry["missing"] = [missing.band, missing.code]
        at_us = (bench.dco.time - bench.reset_time) * 1e6 if bench.reset_time is not None else math.nan
        entry["line"] = f"{mode}: stopped at {at_us:.2f} us for band {missing.band} code {missing.code}"
        write(entry)
        return

    # Take the figures at the lock rise
    ppm = bench.mean_ppm(rise) if rise is not None else None
    entry.update(lock_us=None if rise is None else bench.since_reset_us(rise), ppm=ppm,
                 first_lock_us=None if first is None else bench.since_reset_us(first),
                 band=bench.last.band if rise is None else bench.records[rise].band,
                 fine=bench.last.fine if rise is None else bench.records[rise].fine,
                 gain_scale=scale, cal_codes=[cal_low, cal_low + 64],
                 bang_bang_seen=status_seen(bench, BANG_BANG_BIT),
                 failed=failures(bench, mode, rise, ppm))
    if rise is None:
        entry["line"] = f"{mode}: no lock, band {entry['band']}, fine {entry['fine']}, scale {scale}"
    else:
        entry["line"] = (f"{mode}: lock at {entry['lock_us']:.2f} us held to {WATCH_S * 1e6:.0f} us, "
                         f"band {entry['band']}, fine {entry['fine']}, scale {scale}, {ppm:.1f} ppm, "
                         f"bang-bang {int(entry['bang_bang_seen'])}")
        if first != rise:
            entry["line"] += f", first lock at {entry['first_lock_us']:.2f} us"

    if entry["failed"]:
        entry["line"] += f", FAILED: {entry['failed']}"
    write(entry)


def register(mode):
    async def test(dut):
        try:
            await cold_start(dut, mode)
        except Exception as error:
            write({"mode": mode, "error": f"{type(error).__name__}: {error}",
                   "line": traceback.format_exc(limit=4)})
            raise

    test.__name__ = test.__qualname__ = f"cold_{mode}"
    globals()[test.__name__] = cocotb.test(test)


for name in ("tdc", "count_only", "bang_bang"):
    register(name)

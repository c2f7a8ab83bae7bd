"""Known answers for the measured tuning table and the lazy measurement loop"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "benches" / "logic")]
import tuning_points  # noqa: E402
from dco_model import Dco  # noqa: E402
from simulation import BenchError  # noqa: E402
from tuning_points import MeasuredTable, MissingPoint, TableError  # noqa: E402

MHZ = 1e6


def band_row(band, codes=(0, 128, 255)):
    """Points of one band, 600 MHz at code 0 less 40 MHz a band, rising 0.5 MHz a code"""
    return {(band, code): (600 - 40 * band + 0.5 * code) * MHZ for code in codes}


def missing(table, band, level):
    with pytest.raises(MissingPoint) as caught:
        table.frequency(band, level)
    return caught.value.band, caught.value.code


# Table
def test_exact_points_read_back():
    table = MeasuredTable(band_row(6))
    assert table.frequency(6, 0) == 600 * MHZ - 240 * MHZ
    assert table.frequency(6, 128) == pytest.approx(424 * MHZ)
    assert table.frequency(6, 255) == pytest.approx(487.5 * MHZ)


def test_interpolates_between_codes_and_levels():
    table = MeasuredTable({(3, 0): 500 * MHZ, (3, 100): 600 * MHZ, (3, 200): 650 * MHZ})
    assert table.frequency(3, 50) == pytest.approx(550 * MHZ)
    assert table.frequency(3, 150) == pytest.approx(625 * MHZ)
    assert table.frequency(3, 37.25) == pytest.approx(537.25 * MHZ)


def test_single_point_band_answers_only_its_code():
    table = MeasuredTable({(8, 128): 580 * MHZ})
    assert table.frequency(8, 128) == 580 * MHZ
    assert missing(table, 8, 127.4) == (8, 127)
    assert missing(table, 8, 128.2) == (8, 129)


def test_missing_point_outside_the_measured_codes():
    table = MeasuredTable(band_row(5, codes=(64, 128)))
    assert missing(table, 5, 10) == (5, 10)
    assert missing(table, 5, 63.5) == (5, 63)
    assert missing(table, 5, 200.2) == (5, 201)
    assert table.frequency(5, 64) > 0


def test_missing_point_for_an_unmeasured_band():
    table = MeasuredTable(band_row(5))
    assert missing(table, 9, 128) == (9, 128)
    assert missing(table, 0, 254.7) == (0, 255)


def test_transit_asks_for_the_target_code_first():
    table = MeasuredTable({(6, 128): 660 * MHZ})
    _, level_code = missing(table, 6, 90.3)
    first = tuning_points.requested(table, 6, 0, MissingPoint(6, level_code))
    assert (first.band, first.code) == (6, 0)
    table.add(6, 0, 610 * MHZ)
    again = tuning_points.requested(table, 6, 128, MissingPoint(6, 129))
    assert (again.band, again.code) == (6, 129)


def test_dac_step_on_the_logic_dco_asks_for_its_target():
    table = MeasuredTable({(8, 128): 590 * MHZ})
    dco = Dco(table)
    dco.apply(0.0, 8, 128, 1, 1, 1)
    dco.advance(100e-9)
    assert dco.theta == pytest.approx(59.0)
    dco.apply(100e-9, 8, 0, 1, 1, 1)
    with pytest.raises(MissingPoint) as caught:
        dco.advance(102e-9)
    assert caught.value.band == 8 and 0 < caught.value.code < 128
    point = tuning_points.requested(table, 8, round(dco.code), caught.value)
    assert (point.band, point.code) == (8, 0)


def test_falling_band_is_refused():
    table = MeasuredTable(band_row(4))
    with pytest.raises(TableError, match="does not rise"):
        MeasuredTable({(2, 0): 600 * MHZ, (2, 255): 600 * MHZ})
    with pytest.raises(TableError, match="does not rise"):
        MeasuredTable({(2, 255): 600 * MHZ, (2, 0): 610 * MHZ})
    assert len(table) == len(band_row(4))


def test_dip_at_a_carry_is_kept():
    table = MeasuredTable(band_row(4))
    above = table.frequency(4, 128) + 1 * MHZ
    table.add(4, 127, above)
    assert table.points[(4, 127)] == above
    assert table.frequency(4, 127) == pytest.approx(above)
    assert table.frequency(4, 127.5) == pytest.approx(above - 0.5 * MHZ)
    assert table.frequency(4, 126) < above


def test_band_order_is_checked():
    table = MeasuredTable({(6, 128): 660 * MHZ})
    with pytest.raises(TableError, match="out of order"):
        table.add(7, 128, 700 * MHZ)


@pytest.mark.parametrize("band, code, hz", [
    (16, 0, 500 * MHZ), (-1, 0, 500 * MHZ), (3, 256, 500 * MHZ), (3, 12.5, 500 * MHZ),
    (3, 0, float("nan")), (3, 0, -1.0), (3, 0, 0.0), ("three", 0, 500 * MHZ), (3, 0, "fast")])
def test_garbled_point_is_refused(band, code, hz):
    with pytest.raises(TableError):
        MeasuredTable().add(band, code, hz)


def test_table_file_round_trip(tmp_path):
    table = MeasuredTable({**band_row(6), **band_row(7)})
    path = tmp_path / "points.json"
    tuning_points.write_points(path, table)
    assert tuning_points.read_points(path).points == table.points


@pytest.mark.parametrize("text", ["", "{}", '{"points": [[6, 0]]}', '{"points": [[6, 0, "x"]]}',
                                  '{"points": [[6, 0, 6e8], [6, 0, 6e8]]}',
                                  '{"points": [[6, 0, 6e8], [6, 128, 5e8]]}'])
def test_garbled_table_file_is_refused(tmp_path, text):
    path = tmp_path / "points.json"
    path.write_text(text)
    with pytest.raises(TableError):
        tuning_points.read_points(path)


def test_missing_table_file_is_refused(tmp_path):
    with pytest.raises(TableError):
        tuning_points.read_points(tmp_path / "absent.json")


# Measurement plan
def test_band_search_end_asks_for_both_candidates():
    table = MeasuredTable({**band_row(6, (128,)), **band_row(7, (128,))})
    assert tuning_points.plan(table, {(6, 0)}) == {0: [6, 7], 255: [6, 7]}


def test_slowest_band_pairs_with_the_one_above():
    assert tuning_points.plan(MeasuredTable(), {(15, 0)}) == {0: [14, 15], 255: [14, 15]}


def test_plan_skips_measured_points():
    table = MeasuredTable({**band_row(6, (0, 128)), **band_row(7, (128, 255))})
    assert tuning_points.plan(table, {(6, 0)}) == {0: [7], 255: [6]}
    assert tuning_points.plan(table, {(6, 81), (6, 49)}) == {49: [6], 81: [6]}


# Lazy loop on a fake DCO run
TRUE = {(band, code): (1100 - 40 * band + 0.5 * code) * MHZ for band in range(16) for code in range(256)}
TARGET = 640 * MHZ
SEARCHED = [(8, 128), (12, 128), (14, 128), (13, 128), (13, 0), (14, 0), (13, 255), (14, 255)]


class FakeRun:
    """Band search, calibration and lock as the points they visit, with the table's lookups"""

    def __init__(self, extra=None):
        self.calls = []
        self.extra = extra or {}

    def visits(self, table, mode):
        # Bisect from band 8 at code 128, band 0 being the fastest
        band, settled = 8, 0
        for step in (4, 2, 1, 0):
            yield band, 128
            fast = table.frequency(band, 128) >= TARGET
            if fast:
                settled = band
            if step:
                band = (band if fast else settled) | step
        kept = min(settled, 14)

        # Visit the candidate ends in the logic's order, then codes inside the kept band
        yield from [(kept, 0), (kept + 1, 0), (kept + 1, 255), (kept, 255)]
        yield from [(kept, 40), (kept, 104), (kept, 72.5)]
        yield from self.extra.get(mode, [])

    def __call__(self, table, modes, number):
        self.calls.append(list(modes))
        entries = {}
        for mode in modes:
            entry = entries[mode] = {"mode": mode, "missing": None, "line": mode}
            try:
                for band, code in self.visits(table, mode):
                    table.frequency(band, code)
                    entry["band"] = band
            except MissingPoint as point:
                entry["missing"] = [point.band, point.code]
                continue
            entry.update(lock_us=12.0, ppm=5.0, fine=72, gain_scale=50, cal_codes=[40, 104], bang_bang_seen=mode != "tdc", failed=None)
        return entries, 0.5


def fake_measure(log):
    def measure(sweeps, number):
        log.append(sweeps)
        return {(band, code): TRUE[(band, code)] for code, bands in sweeps.items() for band in bands}, 20.0
    return measure


def test_search_converges_in_six_rounds(tmp_path):
    log = []
    run = FakeRun()
    found = tuning_points.search({}, tmp_path, simulate=run, measure=fake_measure(log))
    assert found.rounds == 6
    assert len(found.table) == 8
    assert log == [{128: [8]}, {128: [12]}, {128: [14]}, {128: [13]}, {0: [13, 14], 255: [13, 14]}]
    assert (found.band, found.lock_code, found.gain_scale, found.cal_codes) == (13, 72, 50, (40, 104))
    assert found.ngspice_cpu_s == 100.0 and found.cocotb_cpu_s == 3.0
    assert found.cpu_s == 103.0


def test_lock_times_measure_only_new_points(tmp_path):
    log = []
    table = MeasuredTable({key: TRUE[key] for key in SEARCHED})
    times = tuning_points.lock_times({}, tmp_path, table, simulate=FakeRun(), measure=fake_measure(log))
    assert times.rounds == 1 and log == []
    assert set(times) == {"tdc", "count_only", "bang_bang"}
    assert times["count_only"].bang_bang_seen and not times["tdc"].bang_bang_seen
    assert times.cpu_s == 0.5


def test_only_stopped_modes_run_again(tmp_path):
    log = []
    table = MeasuredTable({key: TRUE[key] for key in SEARCHED})
    run = FakeRun(extra={"bang_bang": [(5, 128)]})
    times = tuning_points.lock_times({}, tmp_path, table, simulate=run, measure=fake_measure(log))
    assert run.calls == [["tdc", "count_only", "bang_bang"], ["bang_bang"]]
    assert log == [{128: [5]}]
    assert times.rounds == 2 and times.measured == {(5, 128): TRUE[(5, 128)]}
    assert times["bang_bang"].band == 5 and times["tdc"].band == 13


def test_round_limit_is_an_error(tmp_path):
    def never_done(table, modes, number):
        return {mode: {"mode": mode, "missing": [3, number], "line": ""} for mode in modes}, 0.0

    with pytest.raises(BenchError, match="after 4 rounds"):
        tuning_points.converge(MeasuredTable(), ["tdc"], never_done, fake_measure([]), max_rounds=4)


def test_repeated_request_is_an_error(tmp_path):
    def stuck(table, modes, number):
        return {mode: {"mode": mode, "missing": [8, 128], "line": ""} for mode in modes}, 0.0

    with pytest.raises(BenchError, match="asked again"):
        tuning_points.converge(MeasuredTable(), ["tdc"], stuck, fake_measure([]))


def test_missing_result_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="no result for tdc"):
        tuning_points.converge(MeasuredTable(), ["tdc"], lambda table, modes, number: ({}, 0.0),
                               fake_measure([]))


def test_unmeasured_sweep_is_an_error():
    def short(sweeps, number):
        return {}, 0.0

    run = FakeRun()
    with pytest.raises(BenchError, match="no frequency"):
        tuning_points.converge(MeasuredTable(), ["tdc"], run, short)


def test_failed_search_is_an_error(tmp_path):
    def no_lock(table, modes, number):
        return {"tdc": {"mode": "tdc", "missing": None, "line": "", "failed": "no lock within 40 us"}}, 0.0

    with pytest.raises(BenchError, match="no lock"):
        tuning_points.search({}, tmp_path, simulate=no_lock, measure=fake_measure([]))


def test_result_file_lines_are_checked(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text('{"mode": "tdc", "missing": null, "line": "tdc"}\nnot json\n')
    with pytest.raises(BenchError, match="line 2"):
        tuning_points.read_entries(path, 1)
    path.write_text('{"mode": "tdc", "error": "ValueError: x", "line": ""}\n')
    with pytest.raises(BenchError, match="broke"):
        tuning_points.read_entries(path, 1)
    with pytest.raises(BenchError, match="no results"):
        tuning_points.read_entries(tmp_path / "absent.jsonl", 1)

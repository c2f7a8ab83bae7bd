# Count bench: phase words and capture margins from the run's waveforms

import csv
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import count  # noqa: E402
import loop_logs  # noqa: E402
import simulation  # noqa: E402

VDD = 1.8
EDGE_S = 20e-12
ORIGIN = 37
COUNT_DELAY_S = [0.25e-9, 0.45e-9, 0.6e-9, 0.75e-9, 0.85e-9, 0.9e-9]
RETIME_DELAY_S = 0.5e-9
OFFSET_LSB = 1.5


def digital(time, changes):
    """Logic waveform from (time, level) changes, with linear edges"""
    values = np.zeros_like(time)
    level = 0
    for at, new in sorted(changes):
        ramp = np.clip((time - at) / EDGE_S + 0.5, 0, 1)
        values = values + (new - level) * VDD * ramp
        level = new
    return values


def thermometer(last):
    return sum(1 << ((last - k) % 16) for k in range(8))


def synthetic_run(timing, slips=(), late_retime_s=0.0):
    """Waveforms of an ideal sampler and counter; the references in slips capture a count one high"""
    time = np.arange(0, timing.stop, 2e-12)
    wave = {}
    edges = range(timing.edge_before(timing.stop) + 1)

    # Counter
    for bit in range(6):
        changes = []
        for edge in edges:
            before, after = (ORIGIN + edge - 1) % 64, (ORIGIN + edge) % 64
            if edge == 0 or (before ^ after) >> bit & 1:
                changes.append((timing.ring_edge(edge) + COUNT_DELAY_S[bit], after >> bit & 1))
        wave[f"v(count{bit})"] = digital(time, changes)

    # Codes and captures, each reference read on its own
    codes = []
    captures = {"early": [], "late": []}
    retimed = {"early": [], "late": []}
    for index in range(timing.refs):
        ref = timing.ref_time(index)
        seen = 16 * ORIGIN + (ref - count.RING_ORIGIN_S) / timing.lsb + OFFSET_LSB
        m = int(seen // 1) % 16
        codes.append((ref + 0.3e-9, thermometer(m)))
        for capture, tap in (("early", 6), ("late", 10)):
            edge = timing.edge_before(ref - tap * timing.lsb) + 1
            clock = timing.ring_edge(edge) + tap * timing.lsb + RETIME_DELAY_S
            if capture == count.capture_in_use(m):
                clock += late_retime_s
            value = (ORIGIN + edge) % 64 + (index in slips)
            retimed[capture] += [(clock, 1), (clock + timing.dco_period, 0)]
            captures[capture].append((clock + 0.3e-9, value % 64))
    for bit in range(16):
        wave[f"v(code{bit})"] = digital(time, [(at, code >> bit & 1) for at, code in codes])
    for capture, node in count.CAPTURES.items():
        wave[f"v({node})"] = digital(time, retimed[capture])
        for bit in range(6):
            wave[f"v(count_{capture}{bit})"] = digital(time, [(at, value >> bit & 1)
                                                              for at, value in captures[capture]])
    return time, wave


@pytest.fixture(scope="module")
def timing():
    return count.Timing(640e6)


@pytest.fixture(scope="module")
def clean(timing):
    return synthetic_run(timing)


def test_clean_sweep_has_no_wrong_word_and_known_margins(timing, clean):
    result, rows = count.judge(*clean, timing, VDD)
    assert len(rows) == count.POSITIONS
    assert result["errors"] == 0
    assert result["invalid_codes"] == 0
    assert result["offset_lsb"] == pytest.approx(OFFSET_LSB - 0.5, abs=0.3)
    assert result["worst_lsb"] < 1

    # Setup runs from the last settling (0.9 ns) to the tap edge plus the retiming delay
    lsb_ps = timing.lsb * 1e12
    assert result["settle_ps"] == pytest.approx(900, abs=2)
    assert result["first_change_ps"] == pytest.approx(250, abs=2)
    assert result["late_setup_ps"] == pytest.approx(10 * lsb_ps + 500 - 900, abs=2)
    assert result["late_hold_ps"] == pytest.approx(16 * lsb_ps + 250 - 10 * lsb_ps - 500, abs=2)
    assert result["early_setup_ps"] == pytest.approx(6 * lsb_ps + 500 - 900, abs=2)
    assert result["early_hold_ps"] == pytest.approx(16 * lsb_ps + 250 - 6 * lsb_ps - 500, abs=2)


def test_words_follow_the_ring_a_quarter_lsb_a_reference(timing, clean):
    _, rows = count.judge(*clean, timing, VDD)
    positions = np.array([row["position_lsb"] for row in rows])
    steps = np.diff(positions) % 16
    assert steps == pytest.approx(0.25, abs=1e-6)
    assert {row["capture"] for row in rows} == {"early", "late"}


def test_one_count_slip_is_one_wrong_word(timing):
    result, rows = count.judge(*synthetic_run(timing, slips={20}), timing, VDD)
    assert result["errors"] == 1
    wrong = [row for row in rows if row["wrong"]]
    assert [row["index"] for row in wrong] == [20]
    assert wrong[0]["error_lsb"] == pytest.approx(16, abs=1.5)


def test_slips_on_every_early_capture_are_all_counted(timing):
    slips = set()
    for index in range(count.WARM_REFS, timing.refs):
        seen = (timing.ref_time(index) - count.RING_ORIGIN_S) / timing.lsb + OFFSET_LSB
        if int(seen // 1) % 16 >= 8:
            slips.add(index)
    result, _ = count.judge(*synthetic_run(timing, slips=slips), timing, VDD)
    assert result["errors"] == len(slips) > 20


def test_late_retimed_edge_shows_as_lost_hold(timing):
    result, _ = count.judge(*synthetic_run(timing, late_retime_s=300e-12), timing, VDD)
    lsb_ps = timing.lsb * 1e12
    assert result["late_hold_ps"] == pytest.approx(16 * lsb_ps + 250 - 10 * lsb_ps - 800, abs=2)
    assert result["late_setup_ps"] > 0


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(simulation.BenchError):
        count.read_run(tmp_path / "count.dat")


def test_garbled_waveform_file_fails(tmp_path):
    names = ["time"] + count.saved_vectors()
    lines = [" ".join(names), " ".join(["0"] * len(names)), " ".join(["1e-12"] + ["x"] * (len(names) - 1))]
    (tmp_path / "count.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(simulation.BenchError):
        count.read_run(tmp_path / "count.dat")


def test_waveform_without_a_capture_fails(tmp_path):
    names = ["time"] + [name for name in count.saved_vectors() if name != "v(count_late3)"]
    rows = [" ".join(names)] + [" ".join([f"{step}e-12"] + ["0"] * (len(names) - 1)) for step in range(3)]
    (tmp_path / "count.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(simulation.BenchError):
        count.read_run(tmp_path / "count.dat")


def test_stopped_counter_fails(timing, clean):
    time, wave = clean
    stopped = dict(wave, **{"v(count0)": np.zeros_like(time)})
    with pytest.raises(simulation.BenchError):
        count.judge(time, stopped, timing, VDD)


# Race positions from a table whose phase flops sit 1 LSB before their taps, with the
# tap 6 race 0.5 LSB and the tap 10 race 1 LSB before their phase flops
KNOWN_TABLE = ROOT / "tests" / "cases" / "count_races.csv"


@pytest.fixture
def known_rows():
    return count.read_table(KNOWN_TABLE)


def test_races_of_a_known_table(known_rows):
    found = count.races(known_rows)
    assert found["flops"][0] == pytest.approx(-1.0)
    assert found["flops"][8] == pytest.approx(7.0)
    assert found["early"] - found["flops"][6] == pytest.approx(-0.5)
    assert found["late"] - found["flops"][10] == pytest.approx(-1.0)
    assert found["early_misreads"] == found["late_misreads"] == 0


@pytest.mark.parametrize("switch, early, late", [(8, 2.5, 1.0), (7, 1.5, 2.0), (10, 4.5, -1.0)])
def test_race_distances_follow_the_switch(known_rows, monkeypatch, switch, early, late):
    monkeypatch.setattr(loop_logs, "SWITCH_FRACTION", switch)
    distances = count.race_distances(count.races(known_rows))
    assert distances["early"] == pytest.approx(early)
    assert distances["late"] == pytest.approx(late)


def test_a_stale_capture_reads_as_past_its_race(known_rows):
    kept = next(row["early"] for row in known_rows if row["position_lsb"] == 4.375)
    stale = [dict(row, early=kept) if row["position_lsb"] in (4.625, 4.875, 5.125) else row for row in known_rows]
    found = count.races(stale)
    assert found["early"] == pytest.approx(4.5)
    assert found["early_misreads"] == 0


def test_a_wrong_count_is_left_out_of_its_race(known_rows):
    wrong = [dict(row, early=(row["early"] + 20) % 64) if row["position_lsb"] == 4.625 else row
             for row in known_rows]
    found = count.races(wrong)
    assert found["early"] == pytest.approx(4.625)
    assert found["early_misreads"] == 0


def test_the_clean_sweep_places_its_races_at_the_taps(timing, clean):
    _, rows = count.judge(*clean, timing, VDD)
    found = count.races(rows)
    assert found["early"] == pytest.approx(6.0, abs=0.13)
    assert found["late"] == pytest.approx(10.0, abs=0.13)
    assert found["flops"][10] == pytest.approx(10 - OFFSET_LSB, abs=0.13)


def test_a_capture_with_only_stale_counts_fails(known_rows):
    stale = [dict(row, late=(row["late"] - 3) % 64) for row in known_rows]
    with pytest.raises(simulation.BenchError, match="never changed"):
        count.races(stale)


def test_a_table_without_a_capture_fails(tmp_path):
    with open(KNOWN_TABLE, newline="") as handle:
        rows = list(csv.DictReader(handle))
    with open(tmp_path / "table.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, [name for name in rows[0] if name != "late"], extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    with pytest.raises(simulation.BenchError):
        count.read_table(tmp_path / "table.csv")


def test_a_garbled_table_fails(tmp_path):
    text = KNOWN_TABLE.read_text().replace("03fc", "zz")
    (tmp_path / "table.csv").write_text(text)
    with pytest.raises(simulation.BenchError):
        count.read_table(tmp_path / "table.csv")


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(simulation.BenchError):
        count.read_table(tmp_path / "count_words.csv")


def test_a_capture_used_over_two_runs_of_fractions_fails(monkeypatch, known_rows):
    monkeypatch.setattr(count, "capture_in_use", lambda m: "early" if m in (3, 12) else "late")
    with pytest.raises(simulation.BenchError):
        count.race_distances(count.races(known_rows))


def test_a_race_that_reads_both_ways_goes_to_the_mean_of_its_steps(known_rows):
    kept = next(row["early"] for row in known_rows if row["position_lsb"] == 3.875)
    noisy = [dict(row, early=kept) if row["position_lsb"] == 4.125 else row for row in known_rows]
    found = count.races(noisy)
    assert found["early"] == pytest.approx(4.25)
    assert found["early_misreads"] == 1


def test_the_phase_word_takes_the_capture_in_use():
    for m in range(16):
        row = {"code": thermometer(m), "count_early": 21, "count_late": 40}
        expected = 20 if count.capture_in_use(m) == "early" else 40
        assert loop_logs.phase_word(row) == 16 * expected + m

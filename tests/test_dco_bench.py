# DCO bench and fit: sweep waveforms, band choice and lock code

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dco  # noqa: E402
import dco_point  # noqa: E402
import simulation  # noqa: E402

TARGET = 640e6

# Middle-code frequencies in MHz, shaped like the first-cut ring at tt
TT_MIDDLE_MHZ = [980.5, 915.0, 850.0, 797.0, 735.0, 695.0, 650.0, 630.2,
                 576.0, 550.0, 520.0, 498.0, 470.0, 452.0, 438.0, 427.0]


def periods_of(mhz, bands=range(16)):
    return {band: 1 / (mhz[band] * 1e6) for band in bands}


def triangle_wave(segments, step=5e-12):
    """Samples of a triangle wave that holds each (frequency, duration) in turn"""
    times, values, phase, time = [], [], 0.25, 0.0
    for frequency, duration in segments:
        for _ in range(round(duration / step)):
            times.append(time)
            values.append(1.8 * abs(2 * (phase % 1.0) - 1))
            phase += frequency * step
            time += step
    return times, values


# Sweep waveforms

def test_rise_times_are_interpolated_between_samples():
    rises = dco_point.rise_times([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.6, 1.2, 0.0, 1.8], 0.9)
    assert rises == pytest.approx([1.5, 3.5])


def test_each_band_is_measured_on_the_rises_the_deck_counted():
    times, values = triangle_wave([(1.0e9, 40e-9), (500e6, 30e-9)])
    rises = dco_point.rise_times(times, values, 0.9)
    assert rises[30:33] == pytest.approx([30.5e-9, 31.5e-9, 32.5e-9])
    marks = [(0.0, 31.51e-9, 35.51e-9, 4), (40.5e-9, 48.01e-9, 56.01e-9, 4)]
    frequencies = dco_point.sweep_frequencies(rises, marks, 30)
    assert frequencies[0] == pytest.approx(1.0e9, rel=1e-4)
    assert frequencies[1] == pytest.approx(500e6, rel=1e-4)


RISES = [30.5, 31.0, 31.5, 32.0, 32.5, 33.0, 40.0, 41.0, 42.0, 43.0, 44.0]
MARKS = [(0.0, 31.01, 33.01, 4), (33.5, 40.01, 44.01, 4)]


def in_seconds(rises, marks):
    return [rise * 1e-9 for rise in rises], [(a * 1e-9, b * 1e-9, c * 1e-9, n) for a, b, c, n in marks]


def test_marks_pick_the_crossings_before_them():
    frequencies = dco_point.sweep_frequencies(*in_seconds(RISES, MARKS), 30)
    assert frequencies == [pytest.approx(2.0e9), pytest.approx(1.0e9)]


@pytest.mark.parametrize("rises, marks", [
    (RISES, []),
    (RISES, [(0.0, 31.01, 33.01, 3), MARKS[1]]),
    ([rise for rise in RISES if rise != 32.0], MARKS),
    (RISES + [42.5], MARKS),
    (RISES, [(1.2, 31.01, 33.01, 4), MARKS[1]]),
    (RISES, [MARKS[0], (33.5, 39.0, 44.01, 4)]),
    (RISES, [MARKS[0], (35.0, 40.01, 44.01, 4)]),
    (RISES, [MARKS[0], (33.5, 44.01, 40.01, 4)]),
    ([], MARKS),
])
def test_a_sweep_with_rises_missing_astray_or_unsettled_fails(rises, marks):
    with pytest.raises(simulation.BenchError):
        dco_point.sweep_frequencies(*in_seconds(rises, marks), 30)


def test_waveform_file_is_read_and_checked(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 0.0000000000e+00  1.0e-01 \n 2.5000000000e-13  2.0e-01 \n")
    assert dco_point.read_waveform(good) == ([0.0, 2.5e-13], [0.1, 0.2])
    for name, text in [("empty.dat", ""), ("header.dat", "time v(phase0)\n0 0\n1 1\n"),
                       ("backwards.dat", "1e-9 0\n0.5e-9 1\n"), ("short.dat", "0 0\n1e-12\n")]:
        (tmp_path / name).write_text(text)
        with pytest.raises(simulation.BenchError):
            dco_point.read_waveform(tmp_path / name)
    with pytest.raises(simulation.BenchError):
        dco_point.read_waveform(tmp_path / "missing.dat")


def test_sweep_deck_waits_after_each_switch(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    env = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    lines = dco_point.sweep_deck(env, "dco_code0", 0, [5, 6]).splitlines()
    assert "set num_threads=1" in lines
    assert "stop when time > 30n" in lines and ".tran 25p 102n" in lines
    assert "vband0_in band0_in 0 0" in lines and "vband1_in band1_in 0 {vdd}" in lines
    assert lines.index("alter vband0_in dc=1.8") < lines.index("let switch1 = time[length(time) - 1]")
    assert "alter vband1_in dc=0.0" in lines
    assert not any(line.startswith("alter vband2") or line.startswith("alter vband3") for line in lines)
    assert "let wait_until = switch1 + 6e-9" in lines
    assert lines.count("while rises < 4") == 2 and lines.count("while rises < 1") == 2
    assert not any(line.startswith("stop when v(") for line in lines)
    assert "wrdata dco_code0.dat v(phase0)" in lines


def test_gray_order_visits_every_band_one_bit_at_a_time():
    order = dco_point.GRAY_ORDER
    assert sorted(order) == list(range(16)) and order[0] == 0
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))


# Band choice

def test_predicted_band_follows_a_period_linear_in_the_band():
    periods = {band: (1.0 + 0.1 * band) * 1e-9 for band in (0, 8, 15)}
    assert dco_point.predict_band(periods, 1.52e-9) == 5
    assert dco_point.predict_band(periods, 1.98e-9) == 10
    assert dco_point.predict_band(periods, 0.5e-9) == 0
    assert dco_point.predict_band(periods, 4.0e-9) == 15


def test_predicted_band_from_the_ends_lands_next_to_the_nearest():
    periods = periods_of(TT_MIDDLE_MHZ, (0, 8, 15))
    guess = dco_point.predict_band(periods, 1 / TARGET)
    assert abs(guess - 6) <= 1


def test_band_chosen_from_a_known_table():
    assert dco_point.choose_band(periods_of(TT_MIDDLE_MHZ), 1 / TARGET) == 7
    assert dco_point.choose_band(periods_of(TT_MIDDLE_MHZ, (0, 6, 7, 8, 15)), 1 / TARGET) == 7
    assert dco_point.choose_band(periods_of(TT_MIDDLE_MHZ), 1 / 700e6) == 5


def test_nearer_band_wins_whichever_side_it_is_on():
    faster_nearer = {3: 1 / 650e6, 4: 1 / 600e6}
    slower_nearer = {3: 1 / 700e6, 4: 1 / 636e6}
    assert dco_point.choose_band(faster_nearer, 1 / TARGET) == 3
    assert dco_point.choose_band(slower_nearer, 1 / TARGET) == 4


def test_band_choice_stays_open_until_the_target_lies_between_adjacent_bands():
    assert dco_point.choose_band(periods_of(TT_MIDDLE_MHZ, (0, 8, 15)), 1 / TARGET) is None
    assert dco_point.choose_band(periods_of(TT_MIDDLE_MHZ, (8, 9, 10)), 1 / TARGET) is None
    assert dco_point.choose_band(periods_of(TT_MIDDLE_MHZ, (3, 4, 5)), 1 / TARGET) is None


def test_target_beyond_the_end_bands_takes_the_end_band():
    assert dco_point.choose_band(periods_of(TT_MIDDLE_MHZ, (0, 1, 8)), 1 / 1100e6) == 0
    assert dco_point.choose_band(periods_of(TT_MIDDLE_MHZ, (8, 14, 15)), 1 / 400e6) == 15


@pytest.mark.parametrize("periods", [
    {},
    {3: 1.5e-9, 4: 1.4e-9},
    {3: 1.5e-9, 4: 1.5e-9},
    {3: 1.5e-9, 4: -1.6e-9},
    {3: 1.5e-9, 4: math.nan},
    {15: 2.5e-9, 16: 2.6e-9},
])
def test_garbled_periods_fail(periods):
    with pytest.raises(simulation.BenchError):
        dco_point.choose_band(periods, 1 / TARGET)
    with pytest.raises(simulation.BenchError):
        dco_point.predict_band(periods, 1 / TARGET)


# Lock code

def test_fit_codes_bracket_the_guess_and_stay_in_range():
    step = 0.15 * TARGET / 255
    assert dco_point.fit_codes(TARGET, TARGET) == [112, 144]
    assert dco_point.fit_codes(TARGET + 8 * step, TARGET) == [104, 136]
    assert dco_point.fit_codes(TARGET - 40 * step, TARGET) == [152, 184]
    assert dco_point.fit_codes(TARGET + 40 * step, TARGET) == [72, 104]
    assert dco_point.fit_codes(0.5 * TARGET, TARGET) == [223, 255]
    assert dco_point.fit_codes(2.0 * TARGET, TARGET) == [0, 32]


def test_lock_fit_from_a_known_line():
    line = {code: 600e6 + 0.4e6 * code for code in (84, 116)}
    fit = dco_point.lock_fit(7, line, TARGET)
    assert fit["gain_hz"] == pytest.approx(0.4e6)
    assert fit["f_code0_hz"] == pytest.approx(600e6)
    assert fit["lock_code"] == 100
    reversed_order = dict(reversed(list(line.items())))
    assert dco_point.lock_fit(7, reversed_order, TARGET) == fit


@pytest.mark.parametrize("frequencies", [
    {84: 640e6, 116: 620e6},
    {84: 630e6, 116: 630e6},
    {223: 500e6, 255: 520e6},
    {0: 700e6, 32: 712e6},
])
def test_lock_fit_fails_without_a_rising_line_that_reaches_the_target(frequencies):
    with pytest.raises(simulation.BenchError):
        dco_point.lock_fit(7, frequencies, TARGET)


# Band overlap

def test_overlap_is_the_intersection_over_the_wider_span():
    assert dco.overlap_pct((150e6, 260e6), (100e6, 200e6)) == pytest.approx(100 * 50 / 110)
    assert dco.overlap_pct((300e6, 400e6), (100e6, 200e6)) == pytest.approx(-100.0)



# The tt ring of the power bench's run: band 7 at code 128 ran at 634.15 MHz, so the
# guessed lock code is 144 and the two codes are 128 and 160
POWER_RUN_MHZ = TT_MIDDLE_MHZ[:7] + [634.15] + TT_MIDDLE_MHZ[8:]


def fake_points(calls):
    """dco_points on a ring whose middle-code frequencies are POWER_RUN_MHZ and whose gain is 330 kHz a code"""
    def points(env, run_dir, wanted, settle_ns=dco_point.SETTLE_NS):
        calls.append((list(wanted), settle_ns))
        return {(band, code): POWER_RUN_MHZ[band] * 1e6 + 330e3 * (code - 128) for band, code in wanted}, 10.0
    return points


@pytest.mark.parametrize("settle_ns, runs", [(dco_point.SETTLE_NS, 2), (dco_point.RANKING_SETTLE_NS, 1)])
def test_fit_runs_the_ranking_point_again_only_at_a_longer_settling(monkeypatch, settle_ns, runs):
    calls = []
    monkeypatch.setattr(dco_point, "dco_points", fake_points(calls))
    fit = dco_point.fit_dco({}, Path("."), settle_ns)
    assert fit["band"] == 7
    assert fit["gain_hz"] == pytest.approx(330e3)
    assert fit["lock_code"] == round(128 + (TARGET - 634.15e6) / 330e3)
    local = calls[-1]
    assert local[1] == settle_ns
    assert len(local[0]) == runs

# Divider bench tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402
import simulation  # noqa: E402

ENV = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
VDD = 1.8
FAST_PERIOD = 1e-6 / 1400
LATENCY = [0.20e-9, 0.35e-9, 0.50e-9, 0.65e-9, 0.55e-9, 0.55e-9]
RAMP = 20e-12


def square(times, transitions):
    """Samples of a 0 to VDD signal that ramps linearly at each (time, high) transition"""
    values = []
    level = 0.0
    index = 0
    for time in times:
        while index < len(transitions) and time >= transitions[index][0] + RAMP:
            level = VDD if transitions[index][1] else 0.0
            index += 1
        value = level
        if index < len(transitions) and time >= transitions[index][0]:
            start, high = transitions[index]
            value += ((VDD if high else 0.0) - level) * (time - start) / RAMP
        values.append(value)
    return values


def counter(edges=80, first=11, latency=LATENCY, period=FAST_PERIOD, drop=None):
    """Samples of tap0 and of an ideal count[5:0] that counts from edge first on

    drop is a (bit, counted edge) whose toggle is left out.
    """
    edge_times = [1e-9 + k * period for k in range(edges)]
    stop = edge_times[-1] + 4e-9
    times = [k * 5e-12 for k in range(int(stop / 5e-12) + 1)]
    tap = square(times, [(time, rising) for edge in edge_times for time, rising in
                         ((edge, True), (edge + period / 2, False))])
    bits = []
    for bit in range(6):
        transitions = []
        high = False
        for number, edge in enumerate(edge_times[first - 1:], start=1):
            if number % (1 << bit) == 0 and (bit, number) != drop:
                high = not high
                transitions.append((edge + latency[bit], high))
        transitions.sort()
        bits.append(square(times, transitions))
    return times, tap, bits


def write_data(path, times, tap, bits):
    names = ["time", "v(tap0)"] + [f"v(count{bit})" for bit in range(6)]
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(times, tap, *bits)]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


@pytest.fixture(scope="module")
def good_counter():
    return counter()


def test_deck_takes_the_corner_and_the_leaf_netlists(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = divider.deck_text(ENV)
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    assert includes[:2] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("build/" in line for line in includes)
    assert ".include /kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in includes
    assert f".include {ROOT / 'spice/div16.spice'}" in includes


def test_deck_puts_two_flop_pins_on_every_bit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    assert divider.pin_stand_in_f(divider.deck_text(ENV)) == pytest.approx(2e-15)


def test_a_deck_with_one_flop_a_bit_fails():
    text = "".join(f"Cpin{bit} count{bit} 0 2f\n" for bit in range(6))
    with pytest.raises(simulation.BenchError):
        divider.pin_stand_in_f(text)


def test_results_read_names_and_values():
    log = ("noise line\n"
           "RESULT bad_sequence 0 bad_sample_1p1ns 2 bad_align 0\n"
           "RESULT settle_low_s 8.862e-10 after count 47\n"
           "RESULT flop_pin_f clock_low 1.08e-15 clock_high 1.07e-15\n")
    values = divider.results(log)
    assert values["bad_sample_1p1ns"] == 2
    assert values["settle_low_s"] == pytest.approx(0.8862e-9)
    assert values["count"] == 47
    assert values["clock_high"] == pytest.approx(1.07e-15)


def test_a_deck_that_is_not_the_divider_bench_fails(monkeypatch, tmp_path):
    deck = tmp_path / "other.sp"
    deck.write_text("title\n.include somewhere.spice\n.end\n")
    monkeypatch.setattr(divider, "DECK", deck)
    with pytest.raises(simulation.BenchError):
        divider.deck_text(ENV)


def test_crossings_interpolate_and_give_direction():
    found = divider.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.8, 1.8, 0.0], 0.9)
    assert found == [(pytest.approx(0.5), True), (pytest.approx(2.5), False)]


def test_a_right_counter_has_no_errors(good_counter):
    check = divider.count_check(*good_counter, VDD / 2)
    assert check["errors"] == 0
    assert check["first_edge"] == 11
    assert check["counted"] == 70
    assert check["final"] == 70 % 64
    assert check["latency_s"] == pytest.approx(max(LATENCY), abs=2e-12)
    assert check["period_s"] == pytest.approx(FAST_PERIOD, rel=1e-3)


@pytest.mark.parametrize("fault", [
    {"drop": (0, 30)},
    {"drop": (3, 48)},
    {"drop": (5, 64)},
    {"latency": [0.20e-9, 0.35e-9, -0.05e-9, 0.65e-9, 0.55e-9, 0.55e-9]},
    {"latency": [0.20e-9, 0.35e-9, 0.50e-9, 2.1 * FAST_PERIOD, 0.55e-9, 0.55e-9]},
])
def test_a_counter_that_slips_has_errors(fault):
    check = divider.count_check(*counter(**fault), VDD / 2)
    assert check["errors"] > 0


def test_swapped_bits_have_errors(good_counter):
    times, tap, bits = good_counter
    swapped = [bits[0], bits[2], bits[1]] + bits[3:]
    assert divider.count_check(times, tap, swapped, VDD / 2)["errors"] > 0


def test_a_counter_that_never_counts_has_errors(good_counter):
    times, tap, bits = good_counter
    check = divider.count_check(times, tap, [[0.0] * len(times)] * 6, VDD / 2)
    assert check["errors"] == 80


def test_data_cut_short_fails(good_counter):
    times, tap, bits = good_counter
    keep = next(index for index, time in enumerate(times) if time > times[-1] - 3e-9)
    with pytest.raises(simulation.BenchError):
        divider.count_check(times[:keep], tap[:keep], [values[:keep] for values in bits], VDD / 2)


def test_data_file_reads_back(tmp_path, good_counter):
    write_data(tmp_path / "count_1400", *good_counter)
    times, tap, bits = divider.read_waveforms(tmp_path / "count_1400")
    assert len(bits) == 6
    assert divider.count_check(times, tap, bits, VDD / 2)["errors"] == 0


@pytest.mark.parametrize("text", [
    None,
    "",
    " time v(tap0) v(count0)\n0 0 0\n1e-12 0 0\n2e-12 0 0\n",
    " time v(tap0) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)\n"
    "0 0 0 0 0 0 0 0\n1e-12 0 0 0 0 0 0 0\n2e-12 0 0 nan? 0 0 0 0\n",
    " time v(tap0) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)\n"
    "0 0 0 0 0 0 0 0\n1e-12 0 0 0 0 0 0 0\n2e-12 0 0 0 0 0 0\n",
])
def test_missing_or_garbled_data_fails(tmp_path, text):
    path = tmp_path / "count_1400"
    if text is not None:
        path.write_text(text)
    with pytest.raises(simulation.BenchError):
        divider.read_waveforms(path)


def run_main_on_log(monkeypatch, tmp_path, log, data=None, sweep=False):
    """Run the bench with ngspice replaced by a writer of the given log and data files"""
    class Done:
        returncode = 0

    def fake_ngspice(command, cwd, stdout, stderr):
        stdout.write(log)
        for name, waveforms in (data or {}).items():
            write_data(Path(cwd) / name, *waveforms)
        return Done()

    for name, value in dict(ENV, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VDD=str(VDD)).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("PDK_ROOT", "/kit")
    if sweep:
        monkeypatch.setenv("DIVIDER_SWEEP", "1")
    else:
        monkeypatch.delenv("DIVIDER_SWEEP", raising=False)
    monkeypatch.setattr(divider.subprocess, "run", fake_ngspice)
    divider.main()


FULL_LOG = ("RESULT first_counted_edge 7 wraps 1\n"
            "RESULT bad_sequence 0 bad_sample_1p1ns 0 bad_align 1\n"
            "RESULT settle_low_s 6.79e-10 after count 15\n"
            "RESULT settle_high_s 9.9e-10 after count 31\n"
            "RESULT flop_pin_f clock_low 1.08e-15 clock_high 1.07e-15\n"
            "RESULT fast_edges 80\n")


def test_figures_of_a_whole_run(monkeypatch, tmp_path, capsys, good_counter):
    run_main_on_log(monkeypatch, tmp_path, FULL_LOG, {"count_1400": good_counter})
    printed = simulation.figures(capsys.readouterr().out)
    assert printed["count_settle_ns"] == pytest.approx(0.99)
    assert printed["count_errors"] == 1
    assert printed["count_errors_1400mhz"] == 0
    assert printed["count_latency_1400mhz_ns"] == pytest.approx(0.65, abs=0.002)
    assert printed["flop_pin_ff"] == pytest.approx(1.08)
    assert "count_max_mhz" not in printed


def test_a_slipping_counter_fails_its_row(monkeypatch, tmp_path, capsys):
    run_main_on_log(monkeypatch, tmp_path, FULL_LOG, {"count_1400": counter(drop=(2, 20))})
    assert simulation.figures(capsys.readouterr().out)["count_errors_1400mhz"] > 0


@pytest.mark.parametrize("log, data", [
    ("", True),
    (FULL_LOG.replace("RESULT settle_high_s 9.9e-10 after count 31\n", ""), True),
    (FULL_LOG.replace("RESULT fast_edges 80\n", ""), True),
    (FULL_LOG.replace("wraps 1", "wraps 0"), True),
    (FULL_LOG.replace("clock_high 1.07e-15", "clock_high 2.4e-15"), True),
    (FULL_LOG.replace("fast_edges 80", "fast_edges 75"), True),
    (FULL_LOG + "Error: measure settle failed\n", True),
    (FULL_LOG, False),
])
def test_an_incomplete_or_failed_run_fails(monkeypatch, tmp_path, good_counter, log, data):
    with pytest.raises(simulation.BenchError):
        run_main_on_log(monkeypatch, tmp_path, log, {"count_1400": good_counter} if data else None)


def test_a_stale_data_file_is_not_read(monkeypatch, tmp_path, good_counter):
    write_data(tmp_path / "count_1400", *good_counter)
    with pytest.raises(simulation.BenchError):
        run_main_on_log(monkeypatch, tmp_path, FULL_LOG)


def test_sweep_reports_the_highest_counting_clock(monkeypatch, tmp_path, capsys):
    slow, fast = 1e-6 / 900, 1e-6 / 1100
    log = "RESULT sweep_point 900 edges 80\nRESULT sweep_point 1100 edges 80\n"
    data = {"count_900": counter(period=slow), "count_1100": counter(period=fast, drop=(1, 10))}
    run_main_on_log(monkeypatch, tmp_path, log, data, sweep=True)
    printed = simulation.figures(capsys.readouterr().out)
    assert printed["count_max_mhz"] == 900
    assert printed["count_first_failing_mhz"] == 1100


def test_a_sweep_without_points_fails(monkeypatch, tmp_path):
    with pytest.raises(simulation.BenchError):
        run_main_on_log(monkeypatch, tmp_path, FULL_LOG, sweep=True)

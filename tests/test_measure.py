# Measurement package tests

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import (MeasureError, edge_times, lock_status, mean_frequency, model_error_pct,  # noqa: E402
                     periods, phase_errors, read_wrdata, unwrapped_phase_errors)
from measure.table import read_errors  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
F_REF = 40e6
F_DCO = 16 * F_REF
T_REF = 1 / F_REF
T_DCO = 1 / F_DCO
LSB = T_DCO / 16


# Waveform helpers

def clock(rises, falls, edge=40e-12):
    """Knots of a clock with linear edges through the given mid-swing crossings."""
    knots = [(t - edge / 2, 0.0) for t in rises] + [(t + edge / 2, VDD) for t in rises]
    knots += [(t - edge / 2, VDD) for t in falls] + [(t + edge / 2, 0.0) for t in falls]
    knots.sort()
    return np.array([k[0] for k in knots]), np.array([k[1] for k in knots])


def square(rises, duty=0.5):
    """Falling crossings that give the wanted duty cycle between rising ones."""
    return rises[:-1] + duty * np.diff(rises)


def write_wrdata(path, t_stop, rng, columns, step=(3e-12, 15e-12)):
    """Sample every clock on one uneven time grid and write it as wrdata text."""
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(*step, int(t_stop / step[0])))])
    time = time[time <= t_stop]
    data = np.column_stack([time] + [np.interp(time, *knots) for knots in columns.values()])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(["time", *columns]), comments="")
    return path


def loop_file(path, ref_rises, dco_rises, t_stop, rng):
    return write_wrdata(path, t_stop, rng, {"v(ref)": clock(ref_rises, square(ref_rises)),
                                            "v(phase2)": clock(dco_rises, square(dco_rises))})


def run_cli(*args):
    result = subprocess.run([sys.executable, "-m", *map(str, args)], cwd=ROOT,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result, figures


def pm_edges(count, start, amplitude_cycles, f_mod):
    """Rising edges of a 640 MHz clock, from eight before start, with a sine on its phase."""
    n = np.arange(-8, count, dtype=float)
    t = n * T_DCO
    for _ in range(8):
        phase = F_DCO * t + amplitude_cycles * np.sin(2 * np.pi * f_mod * t)
        slope = F_DCO + amplitude_cycles * 2 * np.pi * f_mod * np.cos(2 * np.pi * f_mod * t)
        t -= (phase - n) / slope
    return start + t


@pytest.fixture
def rng():
    return np.random.default_rng(7)


# Frequency

def test_640_mhz_uneven_samples(tmp_path, rng):
    rises = 0.3e-9 + np.arange(1500) * T_DCO
    path = write_wrdata(tmp_path / "clock.txt", rises[-1] + 1e-9, rng,
                        {"v(phase2)": clock(rises, square(rises))})
    time, columns = read_wrdata(path, ["v(phase2)"])
    frequency = mean_frequency(edge_times(time, columns["v(phase2)"], vdd=VDD))
    assert abs(frequency / F_DCO - 1) < 10e-6
    assert np.allclose(periods(edge_times(time, columns["v(phase2)"])), T_DCO, rtol=1e-6)

    result, figures = run_cli("measure.freq", path, "--signal", "v(phase2)", "--from", "100n", "--to", "2u")
    assert result.returncode == 0, result.stderr
    assert abs(figures["f_mhz"] / 640 - 1) < 10e-6


def test_320_mhz_is_not_640(tmp_path, rng):
    rises = 0.3e-9 + np.arange(400) * 2 * T_DCO
    path = write_wrdata(tmp_path / "clock.txt", rises[-1] + 1e-9, rng,
                        {"v(div2)": clock(rises, square(rises))})
    result, figures = run_cli("measure.freq", path, "--signal", "v(div2)")
    assert result.returncode == 0, result.stderr
    assert abs(figures["f_mhz"] / 320 - 1) < 10e-6


def test_glitch_counts_once(rng):
    time = np.sort(rng.uniform(0, 3e-9, 6000))
    ramp = np.clip((time - 1e-9) / 1e-9, 0, 1) * VDD
    values = ramp + 0.15 * np.sin(2 * np.pi * 20e9 * time) * ((time > 1.3e-9) & (time < 1.7e-9))
    assert np.count_nonzero(np.diff(np.sign(values - VDD / 2)) > 0) > 1
    rising = edge_times(time, values, vdd=VDD)
    assert len(rising) == 1 and 1.35e-9 < rising[0] < 1.65e-9
    assert len(edge_times(time, values, rising=False, vdd=VDD)) == 0


# Phase error

def test_sinusoidal_phase_modulation(tmp_path, rng):
    start = 2e-9
    ref_rises = start + np.arange(45) * T_REF
    dco_rises = pm_edges(45 * 16 + 8, start, 3 / 16, 1e6)
    path = loop_file(tmp_path / "pm.txt", ref_rises, dco_rises, ref_rises[-1] + 4e-9, rng)
    time, columns = read_wrdata(path, ["v(ref)", "v(phase2)"])
    ref = edge_times(time, columns["v(ref)"], vdd=VDD)
    dco = edge_times(time, columns["v(phase2)"], vdd=VDD)
    errors = phase_errors(ref, dco)
    expected = 3 * np.sin(2 * np.pi * 1e6 * (ref - start))
    assert np.max(np.abs(errors - expected)) < 0.01
    assert errors[10] == pytest.approx(3, abs=0.01)
    assert errors[30] == pytest.approx(-3, abs=0.01)


def test_ref_late_is_positive():
    dco = 1e-9 + np.arange(200) * T_DCO
    late = dco[16:180:16] + 2 * LSB
    early = dco[16:180:16] - 2 * LSB
    assert np.allclose(phase_errors(late, dco), 2)
    assert np.allclose(phase_errors(early, dco), -2)
    assert np.allclose(unwrapped_phase_errors(late, dco), 2)


def test_rising_and_falling_edges_differ(tmp_path, rng):
    ref_rises = 2e-9 + np.arange(6) * T_REF
    dco_rises = ref_rises[0] - LSB + np.arange(-8, 6 * 16 + 8) * T_DCO
    path = write_wrdata(tmp_path / "duty.txt", ref_rises[-1] + 3e-9, rng,
                        {"v(ref)": clock(ref_rises, square(ref_rises)),
                         "v(phase2)": clock(dco_rises, square(dco_rises, 0.25))})
    time, columns = read_wrdata(path)
    ref_edges = edge_times(time, columns["v(ref)"], vdd=VDD)
    rising = edge_times(time, columns["v(phase2)"], vdd=VDD)
    falling = edge_times(time, columns["v(phase2)"], rising=False, vdd=VDD)
    assert np.allclose(falling - rising[:len(falling)], 4 * LSB, atol=0.1e-12)
    assert np.allclose(phase_errors(ref_edges, rising), 1, atol=1e-3)
    assert np.allclose(phase_errors(ref_edges, falling), -3, atol=1e-3)


def test_step_of_24_lsb_unwraps():
    switch = 10.5 * T_REF
    cycle = np.arange(-4, 30 * 16)
    dco = np.where((cycle - 1.5) * T_DCO < switch, (cycle - 1.5) * T_DCO, cycle * T_DCO)
    ref = np.arange(1, 30) * T_REF
    wrapped = phase_errors(ref, dco)
    unwrapped = unwrapped_phase_errors(ref, dco)
    assert np.allclose(wrapped[:10], -8) and np.allclose(wrapped[10:], 0, atol=1e-9)
    assert np.allclose(unwrapped[:10], 24) and np.allclose(unwrapped[10:], 0, atol=1e-9)


def test_frequency_offset_is_a_ramp():
    dco = np.arange(-4, 60 * 16) * T_DCO / (1 + 200e-6)
    unwrapped = unwrapped_phase_errors(np.arange(1, 59) * T_REF, dco)
    assert np.allclose(np.diff(unwrapped), 256 * 200e-6, rtol=1e-6)


# Lock

def locked_edges(rng, refs=60, jitter=1e-12, ppm=0.0, start_lsb=0.0):
    """Reference edges, and DCO edges whose phase is start_lsb at the window's first edge."""
    ref = 2e-9 + np.arange(refs) * T_REF
    window_start = ref[refs - 41]
    cycle = np.arange(-16 * (refs - 41) - 8, 16 * 41 + 8)
    dco = window_start - start_lsb * LSB + cycle * T_DCO / (1 + ppm * 1e-6)
    return ref, dco + rng.normal(0, jitter, len(dco))


def test_locked_with_jitter(rng):
    ref, dco = locked_edges(rng)
    result = lock_status(ref, dco)
    assert result.locked == 1
    assert result.phase_err_max_lsb < 0.2
    assert abs(result.freq_err_ppm) < 10
    assert result.f_dco_hz == pytest.approx(F_DCO, rel=10e-6)


def test_200_ppm_fast_is_not_locked(rng):
    ref, dco = locked_edges(rng, jitter=0, ppm=200, start_lsb=-1)
    result = lock_status(ref, dco)
    assert result.phase_err_max_lsb < 2
    assert result.freq_err_ppm == pytest.approx(200, abs=0.1)
    assert result.locked == 0


def test_3_lsb_in_window_is_not_locked(rng):
    ref, dco = locked_edges(rng, jitter=0)
    ref[40] += 3 * LSB
    result = lock_status(ref, dco)
    assert result.phase_err_max_lsb == pytest.approx(3, abs=1e-6)
    assert abs(result.freq_err_ppm) < 1
    assert result.locked == 0


def test_3_lsb_before_window_is_locked(rng):
    ref, dco = locked_edges(rng, jitter=0)
    ref[5] += 3 * LSB
    assert lock_status(ref, dco).locked == 1


@pytest.mark.parametrize("first, last", [(-3.0, 1.5), (1.5, -3.0), (3.0, -1.5), (-1.5, 3.0)])
def test_worst_phase_in_either_order(rng, first, last):
    ref, dco = locked_edges(rng, jitter=0)
    ref[25] += first * LSB
    ref[55] += last * LSB
    result = lock_status(ref, dco)
    assert result.phase_err_max_lsb == pytest.approx(3, abs=1e-6)
    assert result.locked == 0


def test_too_few_refs_raises(rng):
    ref, dco = locked_edges(rng, refs=45)
    with pytest.raises(MeasureError, match="needs 41"):
        lock_status(ref[:40], dco)


def test_loop_cli_locked_and_table(tmp_path, rng):
    ref, dco = locked_edges(rng, refs=50)
    path = loop_file(tmp_path / "lock.txt", ref, dco, ref[-1] + 3e-9, rng)
    table = tmp_path / "errors.csv"
    result, figures = run_cli("measure.loop", path, "--ref", "v(ref)", "--dco", "v(phase2)",
                              "--vdd", VDD, "--skip-refs", 2, "--errors-out", table)
    assert result.returncode == 0, result.stderr
    assert figures["locked"] == 1 and figures["refs"] == 48
    assert figures["f_dco_mhz"] == pytest.approx(640, rel=10e-6)
    rows = read_errors(table)
    assert list(rows["index"]) == list(range(2, 50))
    assert np.allclose(rows["time_s"], ref[2:], atol=0.1e-12)

    # Compare with a model that differs by 3 LSB at one edge
    model = tmp_path / "model.csv"
    shifted = rows["err_unwrapped_lsb"].copy()
    shifted[20] += 3
    np.savetxt(model, np.column_stack([rows["index"], shifted]), fmt="%g", delimiter=",",
               header="index,err_unwrapped_lsb", comments="")
    result, figures = run_cli("measure.loop", path, "--ref", "v(ref)", "--dco", "v(phase2)",
                              "--model-errors", model)
    assert result.returncode == 0, result.stderr
    assert figures["model_err_pct"] == pytest.approx(12.5, abs=0.01)


def test_loop_cli_200_ppm_reports_unlocked(tmp_path, rng):
    ref, dco = locked_edges(rng, refs=45, jitter=0, ppm=-200, start_lsb=1)
    path = loop_file(tmp_path / "slow.txt", ref, dco, ref[-1] + 3e-9, rng)
    result, figures = run_cli("measure.loop", path, "--ref", "v(ref)", "--dco", "v(phase2)")
    assert result.returncode == 0, result.stderr
    assert figures["locked"] == 0
    assert figures["freq_err_ppm"] == pytest.approx(-200, abs=0.5)


def test_loop_cli_too_few_refs_fails(tmp_path, rng):
    ref, dco = locked_edges(rng, refs=45)
    path = loop_file(tmp_path / "short.txt", ref[:20], dco[:16 * 21], ref[19] + 3e-9, rng)
    result, figures = run_cli("measure.loop", path, "--ref", "v(ref)", "--dco", "v(phase2)")
    assert result.returncode != 0
    assert "needs 41" in result.stderr
    assert "locked" not in figures


def test_loop_cli_edge_list_matches_waveform(tmp_path, rng):
    ref, dco = locked_edges(rng, refs=50)
    path = loop_file(tmp_path / "lock.txt", ref, dco, ref[-1] + 3e-9, rng)
    edges = tmp_path / "edges.txt"
    np.savetxt(edges, dco, fmt="%.15e")
    print("running measure.loop on the waveform and on the edge list")
    _, from_wave = run_cli("measure.loop", path, "--ref", "v(ref)", "--dco", "v(phase2)", "--vdd", VDD)
    result, from_list = run_cli("measure.loop", path, "--ref", "v(ref)", "--dco-edges", edges, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert from_list["locked"] == from_wave["locked"] == 1
    assert from_list["phase_err_max_lsb"] == pytest.approx(from_wave["phase_err_max_lsb"], abs=0.01)


@pytest.mark.parametrize("text", ["1e-9\n2e-9\nnoise\n", "2e-9\n1e-9\n", ""])
def test_loop_cli_bad_edge_list_fails(tmp_path, rng, text):
    ref, dco = locked_edges(rng, refs=45)
    path = loop_file(tmp_path / "lock.txt", ref, dco, ref[-1] + 3e-9, rng)
    edges = tmp_path / "edges.txt"
    edges.write_text(text)
    result, figures = run_cli("measure.loop", path, "--ref", "v(ref)", "--dco-edges", edges)
    assert result.returncode != 0
    assert "locked" not in figures


def test_loop_cli_ref_delay_moves_error(tmp_path, rng):
    ref, dco = locked_edges(rng, refs=50, jitter=0)
    path = loop_file(tmp_path / "lock.txt", ref, dco, ref[-1] + 3e-9, rng)
    table = tmp_path / "errors.csv"
    delayed = tmp_path / "delayed.csv"
    print("running measure.loop with and without a 2 LSB reference delay")
    run_cli("measure.loop", path, "--ref", "v(ref)", "--dco", "v(phase2)", "--errors-out", table)
    result, _ = run_cli("measure.loop", path, "--ref", "v(ref)", "--dco", "v(phase2)",
                        "--ref-delay", 2 * LSB, "--errors-out", delayed)
    assert result.returncode == 0, result.stderr
    shift = read_errors(delayed)["err_unwrapped_lsb"] - read_errors(table)["err_unwrapped_lsb"]
    assert np.allclose(shift, 2.0, atol=0.01)


# Model agreement

@pytest.mark.parametrize("swap", [False, True])
def test_model_error_pct(swap):
    model = np.array([24.0, 12.0, 4.0, 1.0, 0.0])
    run = np.array([24.0, 9.0, 4.5, 1.0, -0.5])
    pair = (run, model) if swap else (model, run)
    assert model_error_pct(*pair) == pytest.approx(12.5)
    assert model_error_pct(*pair, step_lsb=12) == pytest.approx(25)


def test_model_error_pct_bad_input():
    with pytest.raises(MeasureError):
        model_error_pct([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        model_error_pct([1.0, np.nan], [1.0, 2.0])


# Bad input

@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "not a number"),
    ("short_row.txt", "fields"),
    ("time_backwards.txt", "time does not increase"),
    ("empty.txt", "empty"),
    ("missing_signal.txt", "no signal"),
])
def test_bad_file_raises(case, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / case, ["v(ref)", "v(phase2)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(ref)"])


@pytest.mark.parametrize("case", ["garbled.txt", "missing_signal.txt", "empty.txt", "absent.txt"])
def test_cli_bad_file_fails(case):
    for args in (("measure.loop", CASES / case, "--ref", "v(ref)", "--dco", "v(phase2)"),
                 ("measure.freq", CASES / case, "--signal", "v(phase2)")):
        result, figures = run_cli(*args)
        assert result.returncode == 1
        assert "error" in result.stderr and not figures


def test_flat_signal_has_no_frequency():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        mean_frequency(edge_times(time, np.full(100, VDD / 2 + 0.01), vdd=VDD))

# DAC bench: step edges, 63% times and the waveform file

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dac  # noqa: E402
import simulation  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
STEP_S = 0.05e-9


def exponential(time, edge, start, end, tau):
    if time < edge:
        return start
    return end + (start - end) * math.exp(-(time - edge) / tau)


def ramp(time, edge):
    """0 to 1 over 0.2 ns, half way at the edge"""
    return min(1.0, max(0.0, (time - edge) / 0.2e-9 + 0.5))


def pair_table(low, high, taus, delay_s=0.1e-9, fine_rises=True):
    """A run of one code pair: up at the first edge, back down at the second

    taus holds the pfet and nfet copies' time constants of each step,
    ((up_p, up_n), (down_p, down_n)), and the fine input crosses half the
    supply delay_s after the driver's edge.
    """
    first, second = dac.FIRST_EDGE_NS * 1e-9 + delay_s, dac.SECOND_EDGE_NS * 1e-9 + delay_s
    count = int(dac.END_NS * 1e-9 / STEP_S) + 1
    times = [k * STEP_S for k in range(count)]
    table = {"time": times, "v(fine6)": [], "ip": [], "in": []}
    for time in times:
        share = ramp(time, first) - ramp(time, second)
        table["v(fine6)"].append(VDD * (share if fine_rises else 1 - share))
        for signal, index in (("ip", 0), ("in", 1)):
            if time < second:
                value = exponential(time, first, low, high, taus[0][index])
            else:
                value = exponential(time, second, high, low, taus[1][index])
            table[signal].append(value)
    return table


# Time to 63% of a step

def test_a_rising_step_reads_its_time_constant():
    times = [k * STEP_S for k in range(1200)]
    values = [exponential(time, 10e-9, 100e-6, 200e-6, 3e-9) for time in times]
    tau = dac.time_constant(times, values, 10e-9, 100e-6, 200e-6)
    assert tau == pytest.approx(3e-9, rel=0.01)


def test_a_falling_step_reads_its_time_constant():
    times = [k * STEP_S for k in range(1200)]
    values = [exponential(time, 10e-9, 200e-6, 100e-6, 2e-9) for time in times]
    tau = dac.time_constant(times, values, 10e-9, 200e-6, 100e-6)
    assert tau == pytest.approx(2e-9, rel=0.01)


def test_a_glitch_against_the_step_is_passed_over():
    times = [k * STEP_S for k in range(1200)]
    values = [exponential(time, 10e-9, 100e-6, 200e-6, 4e-9) for time in times]
    # a 30 uA dip for the first half nanosecond
    values = [value - 30e-6 if 10e-9 <= time < 10.5e-9 else value for time, value in zip(times, values)]
    tau = dac.time_constant(times, values, 10e-9, 100e-6, 200e-6)
    assert tau == pytest.approx(4e-9, rel=0.01)


def test_a_step_that_never_gets_there_fails():
    times = [k * STEP_S for k in range(400)]
    values = [exponential(time, 10e-9, 100e-6, 150e-6, 3e-9) for time in times]
    with pytest.raises(simulation.BenchError, match="63%"):
        dac.time_constant(times, values, 10e-9, 100e-6, 200e-6)


def test_a_step_without_change_fails():
    times = [k * STEP_S for k in range(100)]
    with pytest.raises(simulation.BenchError, match="does not change"):
        dac.time_constant(times, [1e-4] * 100, 1e-9, 1e-4, 1e-4)


# Both steps of a run

def test_both_steps_of_a_pair_are_read_in_order():
    table = pair_table(100e-6, 200e-6, ((2e-9, 4e-9), (3e-9, 1.5e-9)))
    steps = dac.pair_steps(table, 0, 64, VDD)
    assert [step[0] for step in steps] == ["0_to_64", "64_to_0"]
    assert steps[0][1:] == pytest.approx((2e-9, 4e-9), rel=0.01)
    assert steps[1][1:] == pytest.approx((3e-9, 1.5e-9), rel=0.01)


def test_the_time_runs_from_the_fine_input_not_the_driver():
    table = pair_table(100e-6, 200e-6, ((2e-9, 2e-9), (2e-9, 2e-9)), delay_s=0.6e-9)
    steps = dac.pair_steps(table, 0, 64, VDD)
    assert steps[0][1] == pytest.approx(2e-9, rel=0.01)
    assert steps[1][2] == pytest.approx(2e-9, rel=0.01)


def test_a_pair_that_starts_high_falls_first():
    # 255 to 191 clears bit 6, so fine6 falls at the first edge and the current drops
    table = pair_table(400e-6, 300e-6, ((2.5e-9, 1e-9), (1e-9, 2.5e-9)), fine_rises=False)
    steps = dac.pair_steps(table, 255, 191, VDD)
    assert [step[0] for step in steps] == ["255_to_191", "191_to_255"]
    assert steps[0][1:] == pytest.approx((2.5e-9, 1e-9), rel=0.01)
    assert steps[1][1:] == pytest.approx((1e-9, 2.5e-9), rel=0.01)


def test_a_fine_input_that_never_switches_fails():
    table = pair_table(100e-6, 200e-6, ((2e-9, 2e-9), (2e-9, 2e-9)))
    table["v(fine6)"] = [0.0] * len(table["time"])
    with pytest.raises(simulation.BenchError, match="did not switch"):
        dac.pair_steps(table, 0, 64, VDD)


# Drivers

def test_only_the_changed_bit_is_stepped():
    assert dac.changed_bits(0, 64) == [6]
    assert dac.changed_bits(255, 191) == [6]
    assert dac.driver_input(0, 0, 64) == "vfine0_in fine0_in 0 {vdd}"
    assert dac.driver_input(7, 255, 191) == "vfine7_in fine7_in 0 0"
    assert dac.driver_input(6, 0, 64).startswith("vfine6_in fine6_in 0 pwl(0n {vdd} 10n {vdd} 10.05n 0 ")


# Waveform file

def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(simulation.BenchError, match="no waveform"):
        dac.read_table(tmp_path / "absent.dat")


def test_an_empty_waveform_fails():
    with pytest.raises(simulation.BenchError, match="empty"):
        dac.read_table(CASES / "empty.txt")


def test_a_garbled_waveform_fails():
    with pytest.raises(simulation.BenchError, match="does not parse"):
        dac.read_table(CASES / "dac_garbled.dat")


def test_a_short_row_fails():
    with pytest.raises(simulation.BenchError, match="columns"):
        dac.read_table(CASES / "dac_short_row.dat")


def test_a_missing_current_fails():
    table = dac.read_table(CASES / "dac_no_nfet.dat")
    with pytest.raises(simulation.BenchError, match="no in"):
        dac.column(table, "in")


def test_a_written_waveform_is_read_back(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time ip in\n0 1e-4 2e-4\n1e-10 1.5e-4 2.5e-4\n")
    table = dac.read_table(path)
    assert table["ip"] == [1e-4, 1.5e-4]
    assert table["in"] == [2e-4, 2.5e-4]

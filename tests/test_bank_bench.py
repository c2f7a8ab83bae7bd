# Bank bench: capacitance, bit steps and weight error

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bank  # noqa: E402
import simulation  # noqa: E402

ENV = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
OMEGA = 2 * math.pi * bank.FREQUENCY_HZ


def source_currents(capacitance_ff):
    """Imaginary source currents of a pure capacitance between the outputs at 1 V differential"""
    current = OMEGA * capacitance_ff * 1e-15
    return -current, current


def states(off_ff, steps_ff):
    capacitance = {"off": off_ff}
    capacitance.update({f"bit{bit}": off_ff + step for bit, step in enumerate(steps_ff)})
    return capacitance


# Capacitance from the source currents

def test_a_pure_capacitance_is_read_back():
    assert bank.differential_ff(*source_currents(16.8)) == pytest.approx(16.8)


def test_a_capacitance_to_ground_counts_as_two_in_series():
    # 10 fF from each output to ground, with a half volt on each
    current = OMEGA * 10e-15 * 0.5
    assert bank.differential_ff(-current, current) == pytest.approx(5.0)


def test_a_common_mode_current_drops_out():
    ip, current_n = source_currents(4.0)
    leak = 0.3 * ip
    assert bank.differential_ff(ip + leak, current_n + leak) == pytest.approx(4.0)


# Steps and weight error

def test_binary_steps_have_no_weight_error():
    steps = bank.bit_steps(states(4.0, [2.1, 4.2, 8.4, 16.8]))
    assert steps == pytest.approx([2.1, 4.2, 8.4, 16.8])
    assert bank.weight_error_pct(steps) == pytest.approx(0.0, abs=1e-9)


def test_the_worst_bit_sets_the_error_whatever_its_sign():
    assert bank.weight_error_pct([2.0, 4.2, 7.6, 16.0]) == pytest.approx(5.0)
    assert bank.weight_error_pct([2.0, 4.0, 8.0, 17.6]) == pytest.approx(10.0)


def test_bit_3_with_the_weight_of_bit_2_reads_50_per_cent():
    assert bank.weight_error_pct([2.0, 4.0, 8.0, 8.0]) == pytest.approx(50.0)


def test_an_off_state_that_does_not_scale_is_counted_against_bit_0():
    # Every bit loses 0.5 fF to its off state
    steps = [2.1 * 2 ** bit - 0.5 for bit in range(4)]
    assert bank.weight_error_pct(steps) == pytest.approx(100 * (16.3 / (8 * 1.6) - 1))


@pytest.mark.parametrize("capacitance", [
    {"off": 4.0, "bit0": 6.0, "bit1": 8.0, "bit2": 12.0},
    states(4.0, [2.0, 4.0, 0.0, 16.0]),
    states(4.0, [-0.1, 4.0, 8.0, 16.0]),
    states(4.0, [2.0, 4.0, 8.0, float("nan")]),
])
def test_a_missing_or_empty_step_fails(capacitance):
    with pytest.raises(simulation.BenchError):
        bank.bit_steps(capacitance)


# Deck

def test_the_deck_holds_every_state_with_its_band_code(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = bank.bank_deck(ENV)
    for state in bank.STATES:
        assert f"x{state} {state}_p {state}_n vdda vssa " in text
        assert f"print {state}_ip" in text and f"print {state}_in" in text
    # The drivers invert, so a bit that is on has its input source low
    assert "vbit3_band3_in bit3_band3_in 0 0\n" in text
    assert "vbit3_band2_in bit3_band2_in 0 {vdd}\n" in text
    assert "voff_band0_in off_band0_in 0 {vdd}\n" in text
    assert "set num_threads=1" in text

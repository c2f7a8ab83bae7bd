# Supply bench: temperature span, dropout, loop gain, start-up and the netlist copies

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import supply  # noqa: E402
from simulation import BenchError  # noqa: E402

REGULATOR = """.subckt ring_regulator vdda vssa enable vref vring
XMP3 vring gate vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=2400 nf=120
+ mult=1 m=1
XR2a fb vring vssa sky130_fd_pr__res_high_po_1p41 L=28 mult=1 m=1
XR2b vring fb vssa sky130_fd_pr__res_high_po_1p41 L=28 mult=1 m=1
XR3 vssa fb vssa sky130_fd_pr__res_high_po_1p41 L=28 mult=1 m=1
XR4 vring zc vssa sky130_fd_pr__res_high_po_1p41 L=2 mult=1 m=1
.ends
"""


def loop_table(frequency, loop):
    return {"scale": frequency, "loop_db": 20 * np.log10(np.abs(loop)),
            "loop_phase": np.degrees(np.unwrap(np.angle(loop)))}


# Temperature span

@pytest.mark.parametrize("temperature, span", [(27, (7, 47)), (125, (85, 125)), (-20, (-20, 20)), (100, (80, 120))])
def test_the_span_is_forty_degrees_inside_the_specified_range(temperature, span):
    assert supply.temperature_span(temperature) == pytest.approx(span)


# Dropout

def test_dropout_is_read_where_vring_has_fallen_one_per_cent():
    vdda = np.arange(1.71, 1.299, -0.01)
    vring = np.minimum(1.5, 1.5 - 2.0 * (1.56 - vdda))
    table = {"scale": vdda, "v(vring)": vring}
    # 15 mV below 1.5 V at a slope of 2
    assert supply.dropout_supply(table, 1.5) == pytest.approx(1.5525, abs=1e-6)


def test_a_supply_that_never_drops_out_fails():
    vdda = np.arange(1.71, 1.299, -0.01)
    with pytest.raises(BenchError):
        supply.dropout_supply({"scale": vdda, "v(vring)": np.full_like(vdda, 1.5)}, 1.5)


def test_a_dropout_sweep_that_runs_upwards_fails():
    vdda = np.arange(1.30, 1.711, 0.01)
    with pytest.raises(BenchError):
        supply.dropout_supply({"scale": vdda, "v(vring)": np.minimum(1.5, vdda - 0.05)}, 1.5)


# Loop gain

FREQUENCY = np.logspace(3, 9, 241)


def test_one_pole_gives_ninety_degrees_at_the_gain_bandwidth():
    loop = 1000 / (1 + 1j * FREQUENCY / 10e3)
    crossing, margin, gain_db = supply.unity_crossing(loop_table(FREQUENCY, loop))
    assert crossing == pytest.approx(10e6, rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)
    assert gain_db == pytest.approx(20 * np.log10(1000 / np.sqrt(1.01)), abs=0.01)


def test_a_second_pole_at_the_crossing_takes_its_share():
    loop = 1000 / ((1 + 1j * FREQUENCY / 10e3) * (1 + 1j * FREQUENCY / 10e6))
    crossing, margin, _ = supply.unity_crossing(loop_table(FREQUENCY, loop))
    # |T| = 1 where f^2 (1 + f^2/fp2^2) = (10 MHz)^2, so f = 7.86 MHz and the second pole takes 38.2 degrees
    assert crossing == pytest.approx(7.862e6, rel=0.01)
    assert margin == pytest.approx(51.8, abs=0.5)


def test_positive_feedback_fails():
    loop = -1000 / (1 + 1j * FREQUENCY / 10e3)
    with pytest.raises(BenchError):
        supply.unity_crossing(loop_table(FREQUENCY, loop))


def test_a_loop_that_never_falls_through_0_db_fails():
    with pytest.raises(BenchError):
        supply.unity_crossing(loop_table(FREQUENCY, np.full(FREQUENCY.shape, 100.0 + 0j)))


# Start-up

def startup_table(time_constant):
    time = np.linspace(0, supply.RIPPLE_START_S + 0.1e-6, 5001)
    since = np.maximum(time - supply.ENABLE_S, 0)
    return {"scale": time, "v(vring)": 1.5 * (1 - np.exp(-since / time_constant))}


def test_start_up_is_the_last_exit_from_the_band():
    error, settled = supply.startup_figures(startup_table(0.1e-6), 1.5)
    # exp(-t/tau) = 1e-3 at t = 6.91 tau
    assert settled == pytest.approx(0.691e-6, rel=0.01)
    assert error == pytest.approx(-np.exp(-20), abs=1e-9)


def test_a_slow_start_gives_its_error_and_no_start_up_time():
    error, settled = supply.startup_figures(startup_table(0.5e-6), 1.5)
    assert settled is None
    assert error == pytest.approx(-np.exp(-4), rel=0.01)


# Fixed lines

def filter_table(pole_pf, pole_nf):
    frequency = np.logspace(3, 7, 81)
    return {"scale": frequency,
            "filter_pf": 0.98 / np.abs(1 + 1j * frequency / pole_pf),
            "filter_nf": 1.02 / np.abs(1 + 1j * frequency / pole_nf)}


@pytest.mark.parametrize("pole_pf, pole_nf", [(10e3, 40e3), (40e3, 10e3)])
def test_each_filter_pole_is_read_at_3_db_below_its_own_low_end(pole_pf, pole_nf):
    table = filter_table(pole_pf, pole_nf)
    assert supply.pole_frequency(table, "filter_pf") == pytest.approx(pole_pf, rel=0.01)
    assert supply.pole_frequency(table, "filter_nf") == pytest.approx(pole_nf, rel=0.01)


def test_a_filter_that_never_falls_3_db_fails():
    table = filter_table(20e6, 20e6)
    with pytest.raises(BenchError):
        supply.pole_frequency(table, "filter_pf")


def test_a_filter_with_no_gain_at_its_first_point_fails():
    table = filter_table(10e3, 10e3)
    table["filter_pf"][0] = 0.0
    with pytest.raises(BenchError):
        supply.pole_frequency(table, "filter_pf")


def test_the_ring_bias_nets_held_cold_are_its_own():
    nets = supply.internal_nets(supply.RING_BIAS.read_text(), "ring_bias")
    assert {"pd", "nd", "bypass", "delay"} <= set(nets)
    assert not {"vring", "nbias", "bias_pf", "bias_nf", "enable"} & set(nets)


@pytest.mark.parametrize("errors, worse", [((0.0004, -0.0012), -0.0012), ((-0.0012, 0.0004), -0.0012),
                                           ((0.0009, -0.0002), 0.0009), ((-0.0002, 0.0009), 0.0009)])
def test_the_worse_fixed_error_keeps_its_sign(errors, worse):
    assert supply.worse_error(errors) == worse


def test_a_fixed_current_is_judged_at_the_end_of_the_wait():
    time = np.linspace(0, 3e-6, 3001)
    # 800 uA less 1% decaying with 0.5 us from enable, so 1% times exp(-4) at the end of the wait
    current = 800e-6 * (1 - 0.01 * np.exp(-np.maximum(time - supply.ENABLE_S, 0) / 0.5e-6))
    error = supply.relative_error({"scale": time, "fixed_pf": current}, "fixed_pf", 800e-6)
    assert error == pytest.approx(-0.01 * np.exp(-4), rel=0.01)


# Netlist copies

def test_the_divider_moves_to_its_own_port_and_nothing_else_does():
    broken = supply.broken_regulator(REGULATOR)
    lines = broken.splitlines()
    assert lines[0].split()[-1] == supply.BROKEN_TOP
    assert lines[3].split()[1:3] == ["fb", supply.BROKEN_TOP]
    assert lines[4].split()[1:3] == [supply.BROKEN_TOP, "fb"]
    assert lines[5].split()[1:3] == ["vssa", "fb"]
    assert lines[6].split()[1:3] == ["vring", "zc"]


def test_a_regulator_without_a_divider_fails():
    with pytest.raises(BenchError):
        supply.broken_regulator(REGULATOR.replace(" fb ", " sense "))


def test_internal_nets_leave_out_ports_and_models():
    assert supply.internal_nets(REGULATOR, "ring_regulator") == ["fb", "gate", "zc"]


def test_a_missing_subcircuit_fails():
    with pytest.raises(BenchError):
        supply.internal_nets(REGULATOR, "bandgap")


# Tables

@pytest.mark.parametrize("name", ["supply_garbled.dat", "supply_short_row.dat", "supply_missing.dat"])
def test_a_bad_table_fails(name):
    with pytest.raises(BenchError):
        supply.read_table(CASES / name)

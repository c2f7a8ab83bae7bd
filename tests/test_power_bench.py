# Power bench: supply split of pll_core and current averaging

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import power  # noqa: E402
import simulation  # noqa: E402

CORE = """* small core
.subckt pll_core vdda vssa vddd vssd in out
* bias
xbias vdda vssa in mid bias_gen
xregulator vdda vssa in mid vring ring_regulator
xring vdda vssa mid
+ ring0 dco_ring
xbuffer0 vddd vssd ring0 out phase_buffer
xsampler vddd vssd out ref phase_sampler
xdiv16 vddd vssd out vddd div16
xwatchdog0 out vssd vddd vssd vssd vddd vddd q0 sky130_fd_sc_hd__dfrtp_1
cw_mid mid vssa 5f
.ends pll_core
"""
RAILS = [("vdda", "ring_dac_bias", "vdda_ring_dac_bias"), ("vdda", "regulator_bandgap", "vdda_regulator_bandgap"),
         ("vddd", "buffers", "vddd_buffers"),
         ("vddd", "sampler", "vddd_sampler"), ("vddd", "dividers", "vddd_dividers"),
         ("vddd", "watchdog_load", "vddd_watchdog_load")]


def test_split_puts_each_group_on_its_own_rail():
    text, rails, port_count = power.split_core(CORE)
    lines = text.splitlines()
    assert lines[0] == (".subckt pll_core_split vdda vssa vddd vssd in out "
                        "vdda_ring_dac_bias vdda_regulator_bandgap vddd_buffers vddd_sampler vddd_dividers "
                        "vddd_watchdog_load")
    assert "xring vdda_ring_dac_bias vssa mid ring0 dco_ring" in lines
    assert "xsampler vddd_sampler vssd out ref phase_sampler" in lines
    assert "cw_mid mid vssa 5f" in lines
    assert lines[-1] == ".ends pll_core_split"
    assert rails == RAILS
    assert port_count == 6


def test_a_supply_used_as_a_signal_is_renamed_too():
    text, _, _ = power.split_core(CORE)
    assert "xdiv16 vddd_dividers vssd out vddd_dividers div16" in text.splitlines()


def test_an_instance_in_no_group_fails():
    with pytest.raises(simulation.BenchError, match="xpump"):
        power.split_core(CORE.replace("xbias", "xpump"))


def test_a_group_with_no_instance_fails():
    with pytest.raises(simulation.BenchError, match="sampler"):
        power.split_core(CORE.replace("xsampler vddd", "xsampler vssd"))


def test_a_core_without_its_supply_port_fails():
    with pytest.raises(simulation.BenchError):
        power.split_core(CORE.replace(".subckt pll_core vdda", ".subckt pll_core vdd"))


def test_the_split_matches_the_real_core_and_its_instance():
    text, rails, port_count = power.split_core((ROOT / "spice/pll_core.spice").read_text())
    instance = power.split_instance(simulation.core_instance(), rails, port_count)
    assert instance.split()[-1] == "pll_core_split"
    assert len(instance.split()) - 2 == len(text.splitlines()[0].split()) - 2
    assert {group for _, group, _ in rails} == set(power.GROUPS)


def test_an_instance_with_the_wrong_port_count_fails():
    _, rails, port_count = power.split_core(CORE)
    with pytest.raises(simulation.BenchError, match="ports"):
        power.split_instance("xcore vdda vssa vddd vssd in pll_core", rails, port_count)


def test_drivers_move_off_the_core_supply():
    moved = power.on_bench_supply(simulation.digital_driver("fine3", True))
    assert " vddd" not in moved
    assert "vssd vssd vlogic vlogic fine3 sky130_fd_sc_hd__inv_2" in moved


def test_mean_of_a_ramp_and_a_step():
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    assert power.mean_between(time, [0.0, 1.0, 2.0, 3.0, 4.0], 1e-9, 3e-9) == pytest.approx(2.0)
    assert power.mean_between(time, [0.0, 1.0, 2.0, 3.0, 4.0], 0.5e-9, 1.5e-9) == pytest.approx(1.0)
    assert power.mean_between(time, [1.0, 1.0, 5.0, 5.0, 5.0], 0.0, 4e-9) == pytest.approx(3.5)


def test_a_window_outside_the_run_fails():
    with pytest.raises(simulation.BenchError):
        power.mean_between([0.0, 1e-9], [1.0, 1.0], 0.0, 2e-9)


def square(time, period, delay, vdd):
    return [vdd if (t - delay) % period < period / 2 and t >= delay else 0.0 for t in time]


def waveforms(vdd=1.8):
    """Ref at 40 MHz from 5 ns, a 640 MHz DCO, 12 mA on vdda in two groups and 5 mA on vddd in three

    The watchdog load's 0.2 mA stands for the logic and stays out of the totals.
    """
    step = 12.5e-12
    time = [k * step for k in range(int(40e-9 / step) + 1)]
    constant = [0.0] * len(time)
    return {"time": time,
            "v(ref)": square(time, 25e-9, 5e-9, vdd),
            "v(phase0)": square(time, 1 / 640e6, 0.3e-9, vdd),
            "v(clk320)": square(time, 1 / 320e6, 0.3e-9, vdd),
            "v(clk160)": square(time, 1 / 160e6, 0.3e-9, vdd),
            "i(vdda)": constant,
            "i(vddd)": constant,
            "i(vrail_vdda_ring_dac_bias)": [-10e-3] * len(time),
            "i(vrail_vdda_regulator_bandgap)": [-2e-3] * len(time),
            "i(vrail_vddd_buffers)": [-3e-3] * len(time),
            "i(vrail_vddd_sampler)": [-0.5e-3] * len(time),
            "i(vrail_vddd_dividers)": [-1.5e-3] * len(time),
            "i(vrail_vddd_watchdog_load)": [-0.2e-3] * len(time)}


def test_power_of_known_currents():
    result = power.measure(waveforms(), RAILS, 1.8)
    assert result["start"] == pytest.approx(5e-9, abs=20e-12)
    assert result["stop"] - result["start"] == pytest.approx(25e-9, abs=20e-12)
    assert result["total"] == pytest.approx(30.6e-3, rel=1e-6)
    assert result["supplies"]["vdda"] == pytest.approx(21.6e-3, rel=1e-6)
    assert result["supplies"]["vddd"] == pytest.approx(9e-3, rel=1e-6)
    assert result["groups"]["ring_dac_bias"] == pytest.approx(18e-3, rel=1e-6)
    assert result["groups"]["regulator_bandgap"] == pytest.approx(3.6e-3, rel=1e-6)
    assert result["groups"]["buffers"] == pytest.approx(5.4e-3, rel=1e-6)
    assert result["groups"]["sampler"] == pytest.approx(0.9e-3, rel=1e-6)
    assert result["groups"]["watchdog_load"] == pytest.approx(0.36e-3, rel=1e-6)
    assert result["unassigned"] == pytest.approx(0.0, abs=1e-12)
    assert result["f_dco"] == pytest.approx(640e6, rel=1e-3)
    assert result["f_clk160"] == pytest.approx(160e6, rel=1e-3)
    power.judge(result)


def test_a_current_pulse_is_averaged_over_the_window():
    columns = waveforms()
    time = columns["time"]
    columns["i(vrail_vddd_sampler)"] = [-40e-3 if 5.2e-9 <= t < 5.7e-9 else 0.0 for t in time]
    result = power.measure(columns, RAILS, 1.8)
    assert result["groups"]["sampler"] == pytest.approx(1.8 * 40e-3 * 0.5 / 25, rel=0.03)


def test_current_left_on_the_core_pins_fails():
    columns = waveforms()
    columns["i(vddd)"] = [-0.5e-3] * len(columns["time"])
    result = power.measure(columns, RAILS, 1.8)
    assert result["unassigned"] == pytest.approx(0.9e-3, rel=1e-6)
    assert result["total"] == pytest.approx(31.5e-3, rel=1e-6)
    with pytest.raises(simulation.BenchError, match="outside the block groups"):
        power.judge(result)


def test_supply_sign_swapped_fails():
    columns = waveforms()
    for name in columns:
        if name.startswith("i("):
            columns[name] = [-value for value in columns[name]]
    with pytest.raises(simulation.BenchError, match="no power"):
        power.measure(columns, RAILS, 1.8)


def test_a_dco_off_frequency_fails():
    columns = waveforms()
    columns["v(phase0)"] = square(columns["time"], 1 / 630e6, 0.3e-9, 1.8)
    result = power.measure(columns, RAILS, 1.8)
    with pytest.raises(simulation.BenchError, match="DCO"):
        power.judge(result)


def test_a_divider_started_late_fails():
    columns = waveforms()
    columns["v(clk160)"] = square(columns["time"], 1 / 160e6, 6e-9, 1.8)
    with pytest.raises(simulation.BenchError, match="clk160"):
        power.measure(columns, RAILS, 1.8)


def test_too_few_reference_edges_fail():
    columns = waveforms()
    columns["v(ref)"] = square(columns["time"], 50e-9, 5e-9, 1.8)
    with pytest.raises(simulation.BenchError, match="reference edges"):
        power.measure(columns, RAILS, 1.8)


def write_data(path, columns):
    names = list(columns)
    rows = [" ".join(names)]
    rows += [" ".join(f"{columns[name][k]:.8e}" for name in names) for k in range(len(columns["time"]))]
    path.write_text("\n".join(rows) + "\n")


def test_data_file_round_trip(tmp_path):
    columns = waveforms()
    write_data(tmp_path / "power.dat", columns)
    read = power.read_columns(tmp_path / "power.dat", power.saved_vectors(RAILS))
    assert read["i(vrail_vddd_dividers)"][10] == pytest.approx(-1.5e-3)


def test_a_missing_vector_fails(tmp_path):
    columns = waveforms()
    del columns["i(vrail_vddd_sampler)"]
    write_data(tmp_path / "power.dat", columns)
    with pytest.raises(simulation.BenchError, match="vrail_vddd_sampler"):
        power.read_columns(tmp_path / "power.dat", power.saved_vectors(RAILS))


def test_a_garbled_row_fails(tmp_path):
    write_data(tmp_path / "power.dat", waveforms())
    with open(tmp_path / "power.dat", "a") as handle:
        handle.write("1.0e-9 nan? 3\n")
    with pytest.raises(simulation.BenchError, match="line"):
        power.read_columns(tmp_path / "power.dat", power.saved_vectors(RAILS))


def test_a_missing_data_file_fails(tmp_path):
    with pytest.raises(simulation.BenchError):
        power.read_columns(tmp_path / "power.dat", power.saved_vectors(RAILS))

# Loop bench judgement tests

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import core_run  # noqa: E402
import loop_logs  # noqa: E402
import simulation  # noqa: E402
from measure.edges import edge_times  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

TARGET = 114
FIT = {"band": 7, "lock_code": 145, "gain_hz": 332.13e3, "f_code0_hz": 640e6 - 332.13e3 * 145}


def thermometer(last):
    """Code with phases last-7 .. last high"""
    return sum(1 << ((last - k) % 16) for k in range(8))


def write_run(folder, phases, fines, count_slip=None, target=TARGET, vring_dip_v=0.0, lag=0.0):
    """Write the logs of a transistor run whose DCO phase (LSB) at each ref_clock edge is given

    The sampler decides lag LSB after ref_clock. vring sits at 1.49 V with a dip of
    vring_dip_v over the third reference.
    """
    rows = ["time_s code count_early count_late fine"]
    errors = ["index,time_s,err_lsb,err_unwrapped_lsb"]
    for index, (phase, fine) in enumerate(zip(phases, fines)):
        p = int((phase + lag) // 1)
        fraction = p % 16
        early = (p // 16 + (fraction >= 6)) % 64
        late = (p // 16 + (fraction >= 10)) % 64
        if index == count_slip:
            early, late = (early + 1) % 64, (late + 1) % 64
        time_s = 17.5e-9 + 25e-9 * index
        rows.append(f"{time_s:e} {thermometer(fraction):04x} {early} {late} {fine}")
        unwrapped = phase - target - 256 * index
        wrapped = (unwrapped + 8) % 16 - 8
        errors.append(f"{index},{time_s - 12.5e-9:e},{wrapped},{unwrapped}")
    (folder / "reference.log").write_text("\n".join(rows) + "\n")
    (folder / "core_errors.csv").write_text("\n".join(errors) + "\n")
    samples = ["time v(xcore.vring)"]
    for step in range(400):
        time_s = step * 1e-9
        dip = vring_dip_v if 67.5e-9 <= time_s < 92.5e-9 else 0.0
        samples.append(f"{time_s:e} {1.49 - dip:.6f}")
    (folder / "vring.dat").write_text("\n".join(samples) + "\n")
    (folder / "preset.log").write_text(
        f"band = 7\nfine = {fines[0]}\nscale = 62\nprobe_word = 90\nphase_word = {target + 3}\n"
        f"target = {target}\nclosed_ns = 55.3\n")


def ramp(fines, placed=TARGET + 3.5, response=None, drift=0.0):
    """Phases at each reference, the probe 20 LSB off and the placed one at placed

    Each later step is drift plus response LSB a code of the mean of the fine codes
    logged at the two references before it, from the first; response defaults to the
    fit's own gain.
    """
    if response is None:
        response = 16 * FIT["gain_hz"] / simulation.REF_HZ
    phases = [placed - 256 - 20.3, placed]
    for index in range(2, len(fines)):
        code = (fines[index - 1] + fines[index - 2]) / 2 - fines[0]
        phases.append(phases[-1] + 256 + drift + response * code)
    return phases


def acting(first, later, count=11):
    """Fine codes of a run whose filter first acts on the placed reference"""
    return [first] * 3 + [later] * (count - 3)


@pytest.mark.parametrize("last", range(16))
def test_fraction_of_each_position(last):
    assert loop_logs.fraction(thermometer(last)) == last


def test_fraction_rejects_broken_codes():
    assert loop_logs.fraction(0b0000_0000_1111_0111) is None
    assert loop_logs.fraction(0) is None


def test_fraction_accepts_agreeing_pair():
    assert loop_logs.fraction(0b0000_0001_1111_1111) == 8


def test_right_start_count_and_sign_pass(tmp_path, capsys):
    fines = acting(145, 142)
    write_run(tmp_path, ramp(fines), fines)
    print("judging a run whose start, count and correction are right")
    assert core_run.judge_core(tmp_path, window=10, fit=FIT)
    values = simulation.figures(capsys.readouterr().out)
    assert values["core_start_error"] == 7
    assert values["core_first_error"] == 7
    assert values["core_first_correction"] == -3
    assert values["core_steps_checked"] == 10
    assert values["core_response_lsb_per_code"] == pytest.approx(values["core_response_fit_lsb_per_code"])


def test_vring_dip_within_two_millivolts_passes(tmp_path, capsys):
    fines = acting(145, 142)
    write_run(tmp_path, ramp(fines), fines, vring_dip_v=1.5e-3)
    assert core_run.judge_core(tmp_path, window=10, fit=FIT)
    departure = simulation.figures(capsys.readouterr().out)["core_vring_departure_mv"]
    assert 1.2 < departure < 1.5


def test_vring_ripple_at_the_ring_frequency_is_not_a_departure(tmp_path, capsys):
    fines = acting(145, 142)
    write_run(tmp_path, ramp(fines), fines)
    time = np.arange(0, 400e-9, 20e-12)
    ripple = 1.49 + 3e-3 * np.sin(2 * np.pi * 640e6 * time)
    (tmp_path / "vring.dat").write_text("time v(xcore.vring)\n" +
                                        "\n".join(f"{t:e} {v:.6f}" for t, v in zip(time, ripple)) + "\n")
    assert core_run.judge_core(tmp_path, window=10, fit=FIT)
    assert simulation.figures(capsys.readouterr().out)["core_vring_departure_mv"] < 0.2


def test_vring_dip_over_two_millivolts_fails(tmp_path, capsys):
    fines = acting(145, 142)
    write_run(tmp_path, ramp(fines), fines, vring_dip_v=3e-3)
    assert not core_run.judge_core(tmp_path, window=10, fit=FIT)
    assert simulation.figures(capsys.readouterr().out)["core_vring_departure_mv"] > 2


def test_missing_vring_record_fails(tmp_path):
    fines = acting(145, 142)
    write_run(tmp_path, ramp(fines), fines)
    (tmp_path / "vring.dat").unlink()
    with pytest.raises(simulation.BenchError, match="vring"):
        core_run.judge_core(tmp_path, window=10, fit=FIT)


def test_start_on_the_late_side_passes(tmp_path, capsys):
    fines = acting(145, 148)
    write_run(tmp_path, ramp(fines, placed=TARGET - 3.5), fines)
    assert core_run.judge_core(tmp_path, window=10, fit=FIT)
    assert simulation.figures(capsys.readouterr().out)["core_start_error"] == -7


def test_count_off_by_sixteen_fails(tmp_path):
    fines = acting(145, 142)
    write_run(tmp_path, ramp(fines), fines, count_slip=6)
    assert not core_run.judge_core(tmp_path, window=10, fit=FIT)


def test_correction_of_wrong_sign_fails(tmp_path):
    fines = acting(145, 148)
    write_run(tmp_path, ramp(fines), fines)
    assert not core_run.judge_core(tmp_path, window=10, fit=FIT)


def test_ring_that_turns_the_wrong_way_fails(tmp_path, capsys):
    fines = acting(145, 142)
    write_run(tmp_path, ramp(fines, response=-16 * FIT["gain_hz"] / simulation.REF_HZ), fines)
    assert not core_run.judge_core(tmp_path, window=10, fit=FIT)
    values = simulation.figures(capsys.readouterr().out)
    assert values["core_sign_ok"] == 1
    assert values["core_response_ok"] == 0


def test_ring_that_does_not_turn_fails(tmp_path):
    fines = acting(145, 142)
    write_run(tmp_path, ramp(fines, response=0.0), fines)
    assert not core_run.judge_core(tmp_path, window=10, fit=FIT)


def test_response_after_the_proportional_kick_passes(tmp_path, capsys):
    # Fine codes of the ss_hot transistor run: a first move of -5, then the integrator
    # climbing while the ring still drifts late, so the last step is smaller than the
    # first move's although the ring followed every code
    fines = [196, 196, 196, 191, 192, 193, 194, 195, 197, 197, 198]
    write_run(tmp_path, ramp(fines, response=0.085, drift=-0.8), fines)
    assert core_run.judge_core(tmp_path, window=10, fit=FIT)
    assert simulation.figures(capsys.readouterr().out)["core_response_ok"] == 1


def test_response_at_a_quarter_of_the_gain_fails(tmp_path):
    fines = acting(145, 142)
    write_run(tmp_path, ramp(fines, response=4 * FIT["gain_hz"] / simulation.REF_HZ), fines)
    assert not core_run.judge_core(tmp_path, window=10, fit=FIT)


def test_fine_code_that_barely_moves_is_not_judged(tmp_path, capsys):
    fines = acting(145, 144)
    write_run(tmp_path, ramp(fines), fines)
    assert not core_run.judge_core(tmp_path, window=10, fit=FIT)
    assert simulation.figures(capsys.readouterr().out)["core_response_ok"] == 0


def test_correction_on_the_probe_fails(tmp_path):
    fines = [145] * 2 + [142] * 9
    write_run(tmp_path, ramp(fines), fines)
    assert not core_run.judge_core(tmp_path, window=10, fit=FIT)


@pytest.mark.parametrize("placed", [TARGET + 1.5, TARGET + 6.5, TARGET - 1.5])
def test_start_too_near_or_too_far_fails(tmp_path, placed):
    fines = acting(145, 142 if placed > TARGET else 148)
    write_run(tmp_path, ramp(fines, placed=placed), fines)
    assert not core_run.judge_core(tmp_path, window=10, fit=FIT)


def test_too_few_references_fail(tmp_path):
    fines = acting(145, 142, count=10)
    write_run(tmp_path, ramp(fines), fines)
    assert not core_run.judge_core(tmp_path, window=10, fit=FIT)


def test_missing_waveform_table_raises(tmp_path):
    write_run(tmp_path, ramp(acting(145, 142)), acting(145, 142))
    (tmp_path / "core_errors.csv").unlink()
    with pytest.raises(FileNotFoundError):
        core_run.judge_core(tmp_path, window=10, fit=FIT)


def test_preset_without_target_raises(tmp_path):
    write_run(tmp_path, ramp(acting(145, 142)), acting(145, 142))
    (tmp_path / "preset.log").write_text("band = 7\nfine = 145\nscale = 62\nprobe_word = 90\n")
    with pytest.raises(simulation.BenchError):
        core_run.judge_core(tmp_path, window=10, fit=FIT)


def test_invalid_placed_code_raises(tmp_path):
    write_run(tmp_path, ramp(acting(145, 142)), acting(145, 142))
    (tmp_path / "preset.log").write_text("band = 7\nfine = 145\nscale = 62\nprobe_word = 90\ncode_invalid = 1\n")
    with pytest.raises(simulation.BenchError):
        core_run.judge_core(tmp_path, window=10, fit=FIT)


PROBE_LOG = "probe_ends = 1\nprobe_last = 7\nprobe_phase = 3.64\nprobe_offset = 1.86\n"


def test_placement_reads_the_period_and_shift(capsys):
    log = f"clock_rise = {core_run.PROBE_REF_NS * 1e-9 + 0.45e-9:e}\nring_period = 1.5625e-09\nref_shift = -2.5e-10\n"
    core_run.placement(FIT, PROBE_LOG + log)
    values = simulation.figures(capsys.readouterr().out)
    assert values["core_start_period_ps"] == pytest.approx(1562.5)
    assert values["core_start_fit_err_pct"] == pytest.approx(0.0, abs=0.01)
    assert values["core_ref_clock_delay_ps"] == pytest.approx(450.0)
    assert values["core_ref_shift_ps"] == pytest.approx(-250.0)
    assert values["core_probe_fraction"] == 7
    assert values["core_probe_offset_lsb"] == pytest.approx(1.86)


def test_placement_rejects_a_ring_far_from_the_fit():
    with pytest.raises(simulation.BenchError):
        core_run.placement(FIT, PROBE_LOG + "clock_rise = 5.45e-09\nring_period = 3.125e-09\nref_shift = 0\n")


def test_placement_without_a_single_boundary_raises():
    log = "probe_ends = 2\nprobe_last = 10\nprobe_phase = 3.64\nprobe_offset = 4.86\n"
    with pytest.raises(simulation.BenchError, match="boundaries"):
        core_run.placement(FIT, log)


def test_placement_without_its_figures_raises():
    with pytest.raises(simulation.BenchError):
        core_run.placement(FIT, "clock_rise = 5.45e-09\nError: measure ring_last failed\n")


PERIOD_NS = 1.5625


def placement_deck(ring_delay_ns, code):
    """An ideal ring, ref_clock following ref, and the sampler's code held at code"""
    env = {"SIGNOFF_VDD": "1.8"}
    lines = ["Placement of the second reference", ".param vdd=1.8",
             simulation.reference_source(core_run.PROBE_REF_NS), "cref ref 0 1p", "eclock ref_clock 0 ref 0 1",
             f"vphase phase2 0 pulse(0 1.8 {ring_delay_ns}n 20p 20p {PERIOD_NS / 2 - 0.02}n {PERIOD_NS}n)"]
    lines += [f"vcode{bit} code{bit} 0 {1.8 * (code >> bit & 1)}" for bit in range(16)]
    lines += [".save v(ref_clock) v(phase2) " + " ".join(f"v(code{bit})" for bit in range(16)),
              ".tran 10p 90n 0 20p", *core_run.placement_control(env, core_run.CORE_START_LSB), ".end"]
    return "\n".join(lines) + "\n"


def run_placement(folder, ring_delay_ns, code):
    (folder / "placement.cir").write_text(placement_deck(ring_delay_ns, code))
    print(f"running ngspice on the placement deck, ring {ring_delay_ns} ns late, code {code:04x}")
    result = subprocess.run(["ngspice", "-b", "placement.cir"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("ring_delay_ns, lag_lsb", [(0.3, 1.3), (1.1, 2.2), (0.7, 0.6)])
def test_placed_reference_lands_offset_past_phase2(tmp_path, capsys, ring_delay_ns, lag_lsb):
    """The sampler decides lag_lsb after ref_clock: the second reference must find the ring 3 to 4 LSB past phase 2"""
    # ref_clock lags the source's midpoint by about 91 ps through 100 ohms and 1 pF
    clock_s = core_run.PROBE_REF_NS * 1e-9 + 241.05e-12
    period_s = PERIOD_NS * 1e-9
    probe_phase = 16 * ((clock_s - ring_delay_ns * 1e-9 - 10e-12) % period_s) / period_s
    last = math.floor(2 + probe_phase + lag_lsb) % 16
    log = run_placement(tmp_path, ring_delay_ns, thermometer(last))
    assert simulation.figures(log)["clock_rise"] == pytest.approx(clock_s, abs=0.5e-12)
    core_run.placement(FIT | {"f_code0_hz": 1 / period_s - FIT["gain_hz"] * FIT["lock_code"]}, log)
    values = simulation.figures(capsys.readouterr().out)
    assert values["core_probe_fraction"] == last
    assert values["core_probe_phase_lsb"] == pytest.approx(probe_phase, abs=0.02)

    time, columns = read_wrdata(str(tmp_path / "core.dat"), ["v(ref_clock)", "v(phase2)"])
    clock = edge_times(time, columns["v(ref_clock)"], vdd=1.8)
    ring = edge_times(time, columns["v(phase2)"], vdd=1.8)
    assert len(clock) == 3
    assert abs(clock[1] - clock[0] - 25e-9) <= period_s / 2 + 1e-12
    last_rise = ring[ring <= clock[1]][-1]
    phase_lsb = 16 * (clock[1] - last_rise) / period_s
    print(f"placed {phase_lsb:.2f} LSB past phase 2, decided {phase_lsb + lag_lsb:.2f} LSB past it")
    assert phase_lsb == pytest.approx(core_run.CORE_START_LSB - values["core_probe_offset_lsb"], abs=0.05)
    assert core_run.CORE_START_LSB - 1 <= phase_lsb + lag_lsb < core_run.CORE_START_LSB + 1
    assert np.diff(clock)[1] == pytest.approx(25e-9, abs=1e-12)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_probe_code_without_a_single_boundary_stops_the_run(tmp_path):
    log = run_placement(tmp_path, 0.3, 0x0F0F)
    assert not (tmp_path / "core.dat").exists()
    with pytest.raises(simulation.BenchError, match="boundaries"):
        core_run.placement(FIT, log)


def test_sampling_offset_known_answer(tmp_path, capsys):
    fines = acting(145, 142)
    write_run(tmp_path, ramp(fines, placed=TARGET + 1.8), fines, lag=2.2)
    offset, spread, pinned, agreeing = core_run.sampling_offset(tmp_path, window=10)
    print(f"offset {offset:.2f} LSB, spread {spread:.2f} LSB, {agreeing} of {pinned} references")
    assert pinned == agreeing == 11
    assert spread < 0.5
    assert abs(offset - 2.2) <= spread / 2 + 0.02


def test_sampling_offset_of_broken_codes_fails(tmp_path):
    fines = acting(145, 142)
    write_run(tmp_path, ramp(fines), fines, lag=2.2)
    lines = (tmp_path / "reference.log").read_text().splitlines()
    lines[2:] = [line.replace(line.split()[1], "0f0f", 1) for line in lines[2:]]
    (tmp_path / "reference.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(simulation.BenchError, match="valid codes"):
        core_run.sampling_offset(tmp_path, window=10)


def test_sampling_offset_of_scattered_codes_fails(tmp_path):
    fines = acting(145, 142)
    write_run(tmp_path, ramp(fines), fines, lag=2.2)
    lines = (tmp_path / "reference.log").read_text().splitlines()
    for index in range(1, len(lines), 2):
        fields = lines[index].split()
        fields[1] = f"{thermometer((int(fields[1], 16).bit_length() + 5) % 16):04x}"
        lines[index] = " ".join(fields)
    (tmp_path / "reference.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(simulation.BenchError, match="agrees"):
        core_run.sampling_offset(tmp_path, window=10)


def test_phase_word_takes_the_capture_away_from_its_race():
    row = {"code": thermometer(7), "count_early": 9, "count_late": 5}
    assert loop_logs.phase_word(row) == 16 * 5 + 7
    row = {"code": thermometer(8), "count_early": 9, "count_late": 5}
    assert loop_logs.phase_word(row) == 16 * 8 + 8
    row = {"code": thermometer(0), "count_early": 0, "count_late": 3}
    assert loop_logs.phase_word(row) == 16 * 3


def test_phase_word_of_a_broken_code_is_none():
    assert loop_logs.phase_word({"code": 0, "count_early": 1, "count_late": 1}) is None


# Settling run: state comparison with the behavioural DCO

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import settle_run  # noqa: E402
from simulation import BenchError  # noqa: E402

VDD = 1.8
REFS = 30
FIRST_REF_S = 5.3e-9
START_S = FIRST_REF_S + 10 * 25e-9 + 20e-12
DCO_HZ = 640e6
OFFSET_LSB = 1.1
FINE = 145


def thermometer(last):
    """Code with phases last-7 .. last high"""
    return sum(1 << ((last - k) % 16) for k in range(8))


def make_wave(cycles0=8.1, fine_change=None, dco_hz=DCO_HZ):
    """Waveform of a DCO started after ten references, with ref_clock edges of 50 ps"""
    time = np.arange(0, REFS * 25e-9 + 10e-9, 5e-12)
    corners_t = [0.0]
    corners_v = [0.0]
    for k in range(REFS + 1):
        rise = FIRST_REF_S + 25e-9 * k
        corners_t += [rise - 25e-12, rise + 25e-12, rise + 12.5e-9 - 25e-12, rise + 12.5e-9 + 25e-12]
        corners_v += [0.0, VDD, VDD, 0.0]
    ref_clock = np.interp(time, corners_t, corners_v)
    cycles = cycles0 + dco_hz * np.clip(time - START_S, 0, None)
    ring_start = np.where(time > START_S, VDD, 0.0)
    fine = np.full(len(time), float(FINE))
    if fine_change is not None:
        fine[time > fine_change] = FINE + 1
    return {"time": time, "ref_clock": ref_clock, "cycles": cycles, "fine": fine, "ring_start": ring_start}


def write_logs(folder, wave, edit=None):
    """Logs of a sampler that reads the DCO exactly, OFFSET_LSB after each ref_clock edge"""
    rows = ["time_s code count_early count_late fine"]
    controls = ["time_s ring_start"]
    for k in range(REFS):
        sample_s = FIRST_REF_S + 25e-9 * k + OFFSET_LSB / settle_run.LSB_HZ
        theta = 16 * float(np.interp(sample_s, wave["time"], wave["cycles"]))
        p = math.floor(theta)
        fields = {"code": thermometer(p % 16), "count_early": (p // 16 + (p % 16 >= 6)) % 64,
                  "count_late": (p // 16 + (p % 16 >= 10)) % 64, "fine": FINE}
        if edit:
            edit(k, fields)
        time_s = FIRST_REF_S + 25e-9 * k + 12.5e-9
        rows.append(f"{time_s:e} {fields['code']:04x} {fields['count_early']} {fields['count_late']} {fields['fine']}")
        controls.append(f"{time_s:e} {int(time_s > START_S)}")
    (folder / "reference.log").write_text("\n".join(rows) + "\n")
    (folder / "controls.log").write_text("\n".join(controls) + "\n")


def test_dco_edges_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    cycles = 0.5 + 0.64e9 * time
    edges = settle_run.dco_edge_times(time, cycles)
    expected = (np.arange(1, 7) + 0.125 - 0.5) / 0.64e9
    print(f"first edges {edges[:3]}")
    assert len(edges) == 6
    assert np.allclose(edges, expected, rtol=0, atol=1e-15)


def test_bit_levels_fix_all_bits_inside_one_lsb():
    assert settle_run.bit_levels(2.2, 2.8) == (0xFFFF, thermometer(2))


def test_bit_levels_free_the_boundary_pair():
    mask, level = settle_run.bit_levels(1.5, 2.5)
    assert mask == 0xFFFF & ~((1 << 2) | (1 << 10))
    assert level & mask == thermometer(1) & mask


def test_capture_values_near_and_far_from_the_race():
    assert settle_run.capture_values(16 * 9 + 1, 16 * 9 + 3, 10) == {9}
    assert settle_run.capture_values(16 * 9 + 8, 16 * 9 + 12, 10) == {9, 10}


def test_matching_logs_pass(tmp_path, capsys):
    wave = make_wave()
    write_logs(tmp_path, wave)
    settle_run.check_dco_state(tmp_path, VDD, wave)
    printed = capsys.readouterr().out
    print(printed)
    assert "settle_state_mismatches = 0" in printed
    assert f"settle_state_refs = {REFS}" in printed


def test_offset_found_near_the_true_one(tmp_path):
    # Drift 0.13 LSB a reference, so the codes pin the offset from many fractions
    wave = make_wave(dco_hz=DCO_HZ * (1 + 0.13 / 256))
    write_logs(tmp_path, wave)
    rows = settle_run.read_reference_log(tmp_path)
    problems, checked, offset = settle_run.compare_dco_state(rows, settle_run.read_controls(tmp_path), wave, VDD)
    print(f"offset {offset:.2f} LSB")
    assert problems == [] and checked == REFS
    assert abs(offset - OFFSET_LSB) < 0.15


def test_lost_phase_is_a_tool_fault(tmp_path):
    def lose_phase0(k, fields):
        if k >= 20:
            fields["code"] &= ~1
    wave = make_wave(cycles0=8.0 + 1.0 / 16)
    write_logs(tmp_path, wave, lose_phase0)
    with pytest.raises(BenchError, match="^tool fault: 10 of 30 references"):
        settle_run.check_dco_state(tmp_path, VDD, wave)
    assert "code" in (tmp_path / "state_mismatches.txt").read_text()


def test_wrong_count_is_a_tool_fault(tmp_path):
    def wrong_count(k, fields):
        if k == 25:
            fields["count_late"] = (fields["count_late"] + 50) % 64
    wave = make_wave()
    write_logs(tmp_path, wave, wrong_count)
    with pytest.raises(BenchError, match="^tool fault: 1 of 30 references.*count_late"):
        settle_run.check_dco_state(tmp_path, VDD, wave)


def test_count_one_off_is_caught_by_the_phase_word(tmp_path):
    def slip(k, fields):
        if k == 25:
            fields["count_late"] = (fields["count_late"] + 1) % 64
            fields["count_early"] = (fields["count_early"] + 1) % 64
    wave = make_wave()
    write_logs(tmp_path, wave, slip)
    with pytest.raises(BenchError, match="^tool fault: 1 of 30"):
        settle_run.check_dco_state(tmp_path, VDD, wave)


def test_lost_fine_change_is_a_tool_fault(tmp_path):
    def new_fine(k, fields):
        if k >= 22:
            fields["fine"] = FINE + 1
    wave = make_wave()
    write_logs(tmp_path, wave, new_fine)
    with pytest.raises(BenchError, match="^tool fault: 8 of 30 references.*fine 146 in the logic, 145.00 at the DCO"):
        settle_run.check_dco_state(tmp_path, VDD, wave)


def test_fine_change_the_dco_saw_passes(tmp_path):
    def new_fine(k, fields):
        if k >= 22:
            fields["fine"] = FINE + 1
    wave = make_wave(fine_change=FIRST_REF_S + 22 * 25e-9 + 1e-12)
    write_logs(tmp_path, wave, new_fine)
    settle_run.check_dco_state(tmp_path, VDD, wave)


def test_lost_ring_start_is_a_tool_fault(tmp_path):
    wave = make_wave()
    write_logs(tmp_path, wave)
    wave["ring_start"] = np.zeros(len(wave["time"]))
    wave["cycles"] = np.full(len(wave["time"]), 8.1)
    with pytest.raises(BenchError, match="^tool fault:.*ring_start 1 in the logic, 0 at the DCO"):
        settle_run.check_dco_state(tmp_path, VDD, wave)


def test_missing_reference_log_fails(tmp_path):
    wave = make_wave()
    write_logs(tmp_path, wave)
    (tmp_path / "reference.log").unlink()
    with pytest.raises(BenchError, match="reference.log missing"):
        settle_run.check_dco_state(tmp_path, VDD, wave)


def test_missing_controls_log_fails(tmp_path):
    wave = make_wave()
    write_logs(tmp_path, wave)
    (tmp_path / "controls.log").unlink()
    with pytest.raises(BenchError, match="controls.log missing"):
        settle_run.check_dco_state(tmp_path, VDD, wave)


def test_missing_waveform_fails(tmp_path):
    write_logs(tmp_path, make_wave())
    with pytest.raises(BenchError, match="settle.dat"):
        settle_run.check_dco_state(tmp_path, VDD)


def test_garbled_controls_fail(tmp_path):
    wave = make_wave()
    write_logs(tmp_path, wave)
    with open(tmp_path / "controls.log", "a") as handle:
        handle.write("3.0e-07 x\n")
    with pytest.raises(BenchError, match="controls.log:32"):
        settle_run.check_dco_state(tmp_path, VDD, wave)


def test_short_controls_fail(tmp_path):
    wave = make_wave()
    write_logs(tmp_path, wave)
    lines = (tmp_path / "controls.log").read_text().splitlines()
    (tmp_path / "controls.log").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(BenchError, match="controls.log has 29 references"):
        settle_run.check_dco_state(tmp_path, VDD, wave)

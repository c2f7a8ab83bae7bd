# Loop bench judgement tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import core_run  # noqa: E402
import loop_logs  # noqa: E402
import simulation  # noqa: E402

TARGET = 114


def thermometer(last):
    """Code with phases last-7 .. last high"""
    return sum(1 << ((last - k) % 16) for k in range(8))


def write_run(folder, phases, fines, closed_index=4, count_slip=None):
    """Write the logs of a transistor run whose DCO phase (LSB) at each reference is given"""
    rows = ["time_s code count_early count_late fine"]
    errors = ["index,time_s,err_lsb,err_unwrapped_lsb"]
    for index, (phase, fine) in enumerate(zip(phases, fines)):
        p = int(phase // 1)
        fraction = p % 16
        early = (p // 16 + (fraction >= 6)) % 64
        late = (p // 16 + (fraction >= 10)) % 64
        if index == count_slip:
            early, late = (early + 1) % 64, (late + 1) % 64
        time_s = 17.5e-9 + 25e-9 * index
        rows.append(f"{time_s:e} {thermometer(fraction):04x} {early} {late} {fine}")
        unwrapped = phase - TARGET - 256 * index
        errors.append(f"{index},{time_s - 12.5e-9:e},{unwrapped},{unwrapped}")
    (folder / "reference.log").write_text("\n".join(rows) + "\n")
    (folder / "core_errors.csv").write_text("\n".join(errors) + "\n")
    (folder / "register_writer.log").write_text(
        f"enabled_ns = 0\nphase_word = {TARGET + 4}\ntarget = {TARGET}\nclosed_ns = {closed_index * 25 + 20}\n")


def ramp(count, start=TARGET + 4.5):
    return [start + 256 * index for index in range(count)]


@pytest.mark.parametrize("last", range(16))
def test_fraction_of_each_position(last):
    assert loop_logs.fraction(thermometer(last)) == last


def test_fraction_rejects_broken_codes():
    assert loop_logs.fraction(0b0000_0000_1111_0111) is None
    assert loop_logs.fraction(0) is None


def test_fraction_accepts_agreeing_pair():
    assert loop_logs.fraction(0b0000_0001_1111_1111) == 8


def test_right_count_and_sign_pass(tmp_path):
    fines = [145] * 7 + [140] * 14
    write_run(tmp_path, ramp(21), fines)
    print("judging a run whose count and correction are right")
    assert core_run.judge_core(tmp_path, window=10)


def test_count_off_by_sixteen_fails(tmp_path):
    fines = [145] * 7 + [140] * 14
    write_run(tmp_path, ramp(21), fines, count_slip=12)
    assert not core_run.judge_core(tmp_path, window=10)


def test_correction_of_wrong_sign_fails(tmp_path):
    fines = [145] * 7 + [150] * 14
    write_run(tmp_path, ramp(21), fines)
    assert not core_run.judge_core(tmp_path, window=10)


def test_too_few_references_fail(tmp_path):
    fines = [145] * 7 + [140] * 3
    write_run(tmp_path, ramp(10), fines)
    assert not core_run.judge_core(tmp_path, window=10)


def test_missing_waveform_table_raises(tmp_path):
    write_run(tmp_path, ramp(21), [145] * 21)
    (tmp_path / "core_errors.csv").unlink()
    with pytest.raises(FileNotFoundError):
        core_run.judge_core(tmp_path, window=10)


def test_writer_that_never_closed_raises(tmp_path):
    write_run(tmp_path, ramp(21), [145] * 21)
    (tmp_path / "register_writer.log").write_text("enabled_ns = 0\n")
    with pytest.raises(simulation.BenchError):
        core_run.judge_core(tmp_path, window=10)


def test_phase_word_takes_the_capture_away_from_its_race():
    row = {"code": thermometer(7), "count_early": 9, "count_late": 5}
    assert loop_logs.phase_word(row) == 16 * 5 + 7
    row = {"code": thermometer(8), "count_early": 9, "count_late": 5}
    assert loop_logs.phase_word(row) == 16 * 8 + 8
    row = {"code": thermometer(0), "count_early": 0, "count_late": 3}
    assert loop_logs.phase_word(row) == 16 * 3


def test_phase_word_of_a_broken_code_is_none():
    assert loop_logs.phase_word({"code": 0, "count_early": 1, "count_late": 1}) is None

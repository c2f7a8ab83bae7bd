"""Known answers for the logic bench's DCO, sampler and table reader"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import dco_model  # noqa: E402
from dco_model import Dco, DcoOptions, TableError, TuningTable  # noqa: E402

REF_HZ = 40e6
PERIOD = 1 / REF_HZ


def flat_table(mhz=640.0, span=0.2):
    """Every band alike, linear in code from (1 - span/2) to (1 + span/2) times mhz"""
    values = [mhz * (1 - span / 2 + span * code / 255) for code in dco_model.CODES]
    return TuningTable({band: values for band in range(16)})


def running_dco(options=None, table=None, code=128):
    dco = Dco(table or flat_table(), options)
    dco.apply(0.0, 8, code, 1, 1, 0)
    dco.apply(1e-9, 8, code, 1, 1, 1)
    dco.fast = dco.slow = 0.0
    return dco


def words(dco, references, start):
    """Frequency words the decoder would form at references after start"""
    result = []
    previous = None
    for k in range(references + 1):
        dco.advance(start + k * PERIOD)
        word = dco_model.decode(*dco.sample())
        if previous is not None:
            result.append(dco_model.frequency_word(previous, word))
        previous = word
    return result


def frozen(ppm, **options):
    return DcoOptions(frozen_hz=16 * REF_HZ * (1 + 1e-6 * ppm), **options)


def test_exact_target_reads_zero():
    dco = running_dco(frozen(0))
    assert words(dco, 32, 3.3e-9) == [0] * 32


def test_one_percent_fast_reads_2p56_lsb():
    dco = running_dco(frozen(10000))
    measured = words(dco, 100, 3.3e-9)
    assert sum(measured) / len(measured) == pytest.approx(2.56, abs=0.02)
    assert set(measured) <= {2, 3}


def test_slow_dco_reads_negative():
    dco = running_dco(frozen(-20000))
    measured = words(dco, 100, 3.3e-9)
    assert sum(measured) / len(measured) == pytest.approx(-5.12, abs=0.02)


def test_wrong_scale_or_sign_is_caught():
    # A decoder with a doubled word or a swapped sign must miss the known answer
    dco = running_dco(frozen(10000))
    mean = sum(words(dco, 100, 3.3e-9)) / 100
    assert abs(2 * mean - 2.56) > 1.0
    assert abs(-mean - 2.56) > 1.0


def test_stopped_ring_reads_minus_256():
    dco = running_dco(frozen(0))
    dco.apply(2e-9, 8, 128, 1, 0, 1)
    assert words(dco, 8, 3.3e-9) == [-256] * 8


def test_code_and_counts_decode_to_the_phase():
    # One cycle and 0.2 LSB past the counter's origin: fraction 0, count 1
    dco = running_dco(frozen(0))
    dco.theta = dco.origin + 1 + 0.2 / 16
    code, early, late = dco.sample()
    assert code == 0xFE01
    assert dco_model.code_valid(code)
    assert dco_model.decode(code, early, late) == 16 + 0


@pytest.mark.parametrize("lsb", [x + 0.5 for x in range(16)])
def test_every_fraction_decodes(lsb):
    dco = running_dco(frozen(0))
    dco.theta = dco.origin + 37 + lsb / 16
    code, early, late = dco.sample()
    assert dco_model.code_valid(code)
    assert dco_model.decode(code, early, late) == (16 * 37 + math.floor(lsb)) % 1024


def test_sampled_code_pattern():
    # 2.5 LSB past phase 0: phases 11 to 2 high, so bits 11..15 and 0..2 set
    dco = running_dco(frozen(0))
    dco.theta = dco.origin + 2.5 / 16
    code, early, late = dco.sample()
    assert code == 0b1111_1000_0000_0111
    assert (early, late) == (0, 0)


def test_counts_follow_the_tap_captures():
    dco = running_dco(frozen(0))
    for part, expected in [(0.30, (5, 5)), (0.40, (6, 5)), (0.70, (6, 6))]:
        dco.theta = dco.origin + 5 + part
        _, early, late = dco.sample()
        assert (early, late) == expected


def test_boundary_pair_reads_alike_and_stays_valid():
    dco = running_dco(frozen(0, boundary_lsb=0.1, seed=3))
    seen = set()
    for _ in range(50):
        dco.theta = dco.origin + 4 + 2.02 / 16
        code, early, late = dco.sample()
        assert dco_model.code_valid(code)
        seen.add(dco_model.decode(code, early, late) % 256)
    assert seen == {65, 66}


def test_stuck_bits_make_every_code_invalid_but_keep_bit_2():
    options = frozen(0, stuck_high=(1 << 4) | (1 << 12), stuck_low=(1 << 6) | (1 << 14))
    dco = running_dco(options)
    clean = running_dco(frozen(0))
    for k in range(64):
        dco.theta = clean.theta = dco.origin + k / 64 * 3
        code = dco.sample()[0]
        assert not dco_model.code_valid(code)
        assert (code >> 2) & 1 == (clean.sample()[0] >> 2) & 1


def test_garbled_codes_are_invalid():
    dco = running_dco(frozen(0, garble=1.0, seed=5))
    for k in range(64):
        dco.theta = dco.origin + k / 17
        assert not dco_model.code_valid(dco.sample()[0])


def test_dac_lag_and_tail():
    dco = running_dco(DcoOptions(), code=0)
    dco.advance(1e-6)
    dco.set_fine(255)
    dco.advance(1e-6 + 50e-9)
    assert 255 - dco.level() == pytest.approx(0.03 * 255 * math.exp(-50 / 300), rel=0.01)
    dco.advance(1e-6 + 300e-9)
    assert 1 <= 255 - dco.level() <= 4


def test_phase_integrates_the_settling_dac():
    # Phase gained after a step equals the integral of the tuning law over the DAC's response
    table = flat_table()
    dco = running_dco(DcoOptions(), table=table, code=100)
    start_time, start_theta = 1e-6, None
    dco.advance(start_time)
    start_theta = dco.theta
    dco.set_fine(140)
    steps = 4000
    span = 200e-9
    expected = 0.0
    for k in range(steps):
        t = (k + 0.5) * span / steps
        level = 140 - 40 * (0.97 * math.exp(-t / 5e-9) + 0.03 * math.exp(-t / 300e-9))
        expected += table.frequency(8, level) * span / steps
    for k in range(1, 17):
        dco.advance(start_time + k * span / 16)
    assert dco.theta - start_theta == pytest.approx(expected, rel=1e-6)


def test_latched_ring_restarts_on_start_pulse():
    dco = running_dco(DcoOptions(latch_at=100e-9))
    dco.advance(200e-9)
    held = dco.theta
    dco.advance(300e-9)
    assert dco.theta == held
    dco.apply(310e-9, 8, 128, 1, 0, 1)
    dco.apply(360e-9, 8, 128, 1, 1, 1)
    dco.advance(400e-9)
    assert dco.theta > held
    assert dco.restarts == 1


def test_counter_held_in_reset():
    dco = Dco(flat_table())
    dco.apply(0.0, 8, 128, 1, 1, 0)
    dco.advance(100e-9)
    assert dco.sample()[1:] == (0, 0)
    assert dco.count3() == 0


def test_count3_is_bit_3_of_the_count():
    dco = running_dco(frozen(0))
    for cycles in [0.5, 7.9, 8.1, 15.9, 16.2, 24.5]:
        dco.theta = dco.origin + cycles
        assert dco.count3() == (int(cycles) >> 3) & 1


def test_gain_multiplier_and_offset():
    table = flat_table()
    dco = running_dco(DcoOptions(gain=3.0, ppm=100), table=table, code=200)
    dco.advance(2e-6)
    middle = table.frequency(8, 128)
    expected = (middle + 3 * (table.frequency(8, 200) - middle)) * (1 + 100e-6)
    assert dco.frequency() == pytest.approx(expected, rel=1e-9)


def test_corner_tables_read():
    for path in sorted(dco_model.CASES.glob("tuning_*.csv")):
        table = dco_model.read_table(path)
        assert table.frequency(0, 255) > table.frequency(15, 0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError):
        dco_model.read_table(tmp_path / "tuning_none.csv")


@pytest.mark.parametrize("text", [
    "band,code0,code64,code128,code192,code255\n0,1,2,3\n",
    "band,code0,code64,code128,code192,code255\n" + "".join(f"{b},1,2,x,4,5\n" for b in range(16)),
    "band,code0,code64,code128,code192,code255\n" + "".join(f"{b},5,4,3,2,1\n" for b in range(16)),
    "band,code0,code64,code128,code192,code255\n" + "".join(f"{b},1,2,3,4,5\n" for b in range(15)),
    "band,code0,code64,code128,code255\n" + "".join(f"{b},1,2,3,5\n" for b in range(16)),
    "",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "tuning_bad.csv"
    path.write_text(text)
    with pytest.raises(TableError):
        dco_model.read_table(path)


def test_project_garbled_inputs_fail():
    for name in ["garbled.txt", "short_row.txt", "empty.txt"]:
        with pytest.raises(TableError):
            dco_model.read_table(dco_model.CASES / name)


def run_bench(tmp_path, **environment):
    command = [sys.executable, str(ROOT / "benches" / "logic.py")]
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=300,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), **environment))
    print(result.stdout)
    print(result.stderr)
    return result, dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))


def test_bench_runs_the_reset_case(tmp_path):
    result, figures = run_bench(tmp_path, LOGIC_CASES=r"\.reset$")
    assert result.returncode == 0
    assert (figures["cases"], figures["failures"], figures["reset_unknown"]) == ("1", "0", "0")
    assert "bench_cpu_s" in figures


def test_bench_fails_without_icarus(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "python3").symlink_to(sys.executable)
    result, figures = run_bench(tmp_path, PATH=str(folder))
    assert result.returncode != 0
    assert "failures" not in figures

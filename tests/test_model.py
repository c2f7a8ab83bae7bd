"""Loop model checks with known answers."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.table import read_errors
from model import linear, loop
from model.errors import ModelError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "loop_filter_bench.sv"
FILTER = ROOT / "rtl" / "loop_filter.sv"
CLOSURE_BENCH = ROOT / "tests" / "cases" / "loop_closure_bench.sv"

REF_HZ = 40e6
NOMINAL_GAIN_HZ = 320e3
NOMINAL_K = 0.128

# Architecture, Budgets quotes two decimals, so 0.01 covers its rounding with margin
BW_TOLERANCE_MHZ = 0.01
PEAKING_TOLERANCE_DB = 0.01

BUDGET_FIGURES = [(0.8, 0.74, None), (1.0, 0.97, 1.04), (1.2, 1.24, None)]

def nominal_run(start_error_lsb=24.0, refs=200, gain_hz=NOMINAL_GAIN_HZ, offset_hz=0.0,
                preset=128, scale=64):
    f_code0 = 16 * REF_HZ + offset_hz - gain_hz * preset
    print(f"running model: start {start_error_lsb} LSB, gain {gain_hz:g} Hz, offset {offset_hz:g} Hz")
    return loop.simulate(f_code0, gain_hz, preset, refs, scale=scale, start_error_lsb=start_error_lsb)


def check_figures(figures, bw_mhz, peaking_db):
    print(f"bw {figures.bw_hz / 1e6:.4f} MHz, peaking {figures.peaking_db:.4f} dB")
    assert figures.bw_hz / 1e6 == pytest.approx(bw_mhz, abs=BW_TOLERANCE_MHZ)
    if peaking_db is not None:
        assert figures.peaking_db == pytest.approx(peaking_db, abs=PEAKING_TOLERANCE_DB)


@pytest.mark.parametrize("factor, bw_mhz, peaking_db", BUDGET_FIGURES)
def test_linear_budget_gains(factor, bw_mhz, peaking_db):
    figures = linear.figures_at(NOMINAL_K * factor, 3 / 4, 3 / 256, detector_gain=1.0)
    check_figures(figures, bw_mhz, peaking_db)


@pytest.mark.parametrize("factor, bw_mhz, peaking_db", BUDGET_FIGURES)
def test_linear_reset_registers(factor, bw_mhz, peaking_db):
    check_figures(linear.register_figures(NOMINAL_K * factor), bw_mhz, peaking_db)


def test_tdc_gain():
    assert linear.tdc_gain(NOMINAL_GAIN_HZ, REF_HZ) == pytest.approx(NOMINAL_K)


@pytest.mark.parametrize("e, scale, proportional, integral", [
    (49, 64, 2408448, 37632),
    (-1, 64, -49152, -768),
    (49, 41, 1542912, 24108),
    (-1, 41, -31488, -492),
])
def test_filter_terms(e, scale, proportional, integral):
    assert loop.proportional_term(e, 12 * scale) == proportional
    assert loop.integral_step(e, 12 * scale) == integral


def test_filter_first_step():
    # P = 64*6*64*49 = 1204224 and I = 6*64*49 = 18816, in 1/65536 code
    loop_filter = loop.LoopFilter(128)
    assert loop_filter.step(49) == 109
    assert (loop_filter.integrator, loop_filter.level, loop_filter.dither) == (8369792, 7165568, 5)


def test_filter_holds_on_invalid_code():
    loop_filter = loop.LoopFilter(100)
    loop_filter.step(-37)
    integrator, level = loop_filter.integrator, loop_filter.level
    loop_filter.step(201, valid=False)
    assert (loop_filter.integrator, loop_filter.level) == (integrator, level)


def test_detector_is_mid_rise():
    assert loop.detector(0.0)[1] == 1
    assert loop.detector(-1e-9)[1] == -1
    assert loop.detector(24.0) == (26, 49)
    assert loop.detector(-130.0)[1] == 2 * 126 + 1


def test_latency():
    run = nominal_run()
    advance = np.diff(run.err_unwrapped_lsb)
    assert list(run.fine[:2]) == [128, 128], "fine moved before the second edge"
    assert run.fine[2] != 128, "fine did not move on the second edge"
    assert advance[0] == advance[1] == 0.0
    assert advance[2] != 0.0, "phase did not move at the third sample"


def test_sign():
    fast = nominal_run(start_error_lsb=0.5, offset_hz=1e6, refs=400)
    assert fast.e[1] > 0 and fast.fine[2] < 128
    assert fast.fine[-100:].mean() == pytest.approx(128 - 1e6 / NOMINAL_GAIN_HZ, abs=0.2)

    late = nominal_run(start_error_lsb=-24.0)
    assert late.e[0] < 0 and late.fine[2] > 128


def test_step_settles():
    run = nominal_run()
    settled = loop.settle_refs(run.err_unwrapped_lsb)
    print(f"settled after {settled} references")
    assert settled is not None and settled < 100


def test_csv_matches_measure_table(tmp_path):
    run = nominal_run(refs=50)
    path = tmp_path / "model.csv"
    loop.write_run(path, run)
    table = read_errors(str(path))
    assert list(table["index"]) == list(run.index)
    assert np.allclose(table["err_unwrapped_lsb"], run.err_unwrapped_lsb)
    assert list(table["fine"].astype(int)) == list(run.fine)


def replay_vectors(count=600, seed=7):
    # Long runs at full scale drive the level into both clamps at the lowest scale
    generator = np.random.default_rng(seed)
    errors = list(2 * generator.integers(-128, 128, count) + 1)
    errors[40:80] = [255] * 40
    errors[120:420] = [-255] * 300
    valid = list(generator.random(count) > 0.1)
    return [(int(e), int(v)) for e, v in zip(errors, valid)]


@pytest.mark.parametrize("scale, preset", [(64, 128), (41, 20)])
def test_filter_against_rtl(tmp_path, scale, preset):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog or vvp not found on PATH")

    # Write the vectors and build the bench
    vectors = replay_vectors()
    (tmp_path / "vectors.txt").write_text("".join(f"{e} {v}\n" for e, v in vectors))
    image = tmp_path / "bench"
    print("building the loop filter bench", flush=True)
    built = subprocess.run([iverilog, "-g2012", "-o", str(image), str(BENCH), str(FILTER)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr

    # Replay in Icarus
    print(f"replaying {len(vectors)} steps at scale {scale}, preset {preset}", flush=True)
    result = subprocess.run([vvp, "-n", str(image), f"+vectors={tmp_path / 'vectors.txt'}",
                             f"+scale={scale}", f"+preset={preset}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [list(map(int, line.split()[2:])) for line in result.stdout.splitlines()
            if line.startswith("step ")]
    assert len(rows) == len(vectors), result.stdout[-2000:]

    # Compare every edge with the model's filter
    loop_filter = loop.LoopFilter(preset, scale)
    for step, ((e, valid), row) in enumerate(zip(vectors, rows)):
        loop_filter.step(e, bool(valid))
        expected = [loop_filter.integrator, loop_filter.level, loop_filter.fine]
        assert row == expected, f"step {step}, e = {e}, valid = {valid}"
    assert any(row[1] == 0 for row in rows) and any(row[1] == loop.CODE_MAX for row in rows)


@pytest.mark.parametrize("changes", [
    {"gain_hz": -320e3},
    {"gain_hz": 0.0},
    {"refs": 0},
    {"preset": 256},
    {"scale": 0},
    {"start_error_lsb": float("nan")},
])
def test_bad_input_raises(changes):
    arguments = {"f_code0_hz": 599.04e6, "gain_hz": NOMINAL_GAIN_HZ, "preset": 128, "refs": 10,
                 "start_error_lsb": 0.0}
    arguments.update(changes)
    with pytest.raises(ModelError):
        loop.simulate(**arguments)


def test_bad_linear_input_raises():
    with pytest.raises(ModelError):
        linear.register_figures(-0.1)
    with pytest.raises(ModelError):
        linear.tdc_gain(-1.0)


def test_command_line(tmp_path, capsys):
    out = tmp_path / "run.csv"
    common = ["--f-code0-hz", "599.04e6", "--gain-hz", "320e3", "--preset-code", "128",
              "--scale", "64", "--start-error-lsb", "24", "--out", str(out)]
    assert loop.main(common + ["--refs", "200"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["settled"] == "1"
    assert int(printed["settle_refs"]) < 100
    assert float(printed["bw_mhz"]) > 0
    assert out.exists()

    assert loop.main(common + ["--refs", "0"]) == 1


@pytest.mark.parametrize("gain_hz, offset_hz, scale", [(333.3e3, 0.0, 61), (512.7e3, 0.37e6, 40)])
def test_loop_against_rtl(tmp_path, gain_hz, offset_hz, scale):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog or vvp not found on PATH")

    # Close pll_ctrl around a behavioural DCO
    preset, target, edges, start = 140, 2, 160, 23.71
    f_code0 = 16 * REF_HZ + offset_hz - gain_hz * preset
    nominal = 16 * REF_HZ
    settings = {"advance_code0": 256 * (f_code0 - nominal) / nominal,
                "advance_per_code": 256 * gain_hz / nominal, "phase": start,
                "preset": preset, "scale": scale, "target": target, "edges": edges}
    image = tmp_path / "closure"
    print("building the loop closure bench", flush=True)
    built = subprocess.run([iverilog, "-g2012", "-o", str(image), str(CLOSURE_BENCH),
                            *map(str, sorted((ROOT / "rtl").glob("*.sv")))],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    print(f"running {edges} references at gain {gain_hz:g} Hz, scale {scale}", flush=True)
    result = subprocess.run([vvp, "-n", str(image)] + [f"+{name}={value}" for name, value
                                                       in settings.items()],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("edge ")]
    closed = [int(row[1]) for row in rows]
    assert 1 in closed, "the loop never closed"

    # Index 0 is the edge before the one that closes the loop
    first = closed.index(1) - 1
    rtl_fine = np.array([int(row[2]) for row in rows[first:]])
    rtl_error = np.array([float(row[4]) for row in rows[first:]])
    rtl_e = np.array([int(row[3]) for row in rows[first + 1:]])
    print(f"loop closed at edge {first + 1}, phase error {rtl_error[0]:.4f} LSB at index 0")

    run = loop.simulate(f_code0, gain_hz, preset, len(rtl_fine), scale=scale, target=target,
                        start_error_lsb=rtl_error[0])
    assert np.allclose(run.err_unwrapped_lsb, rtl_error, atol=1e-6)
    assert list(run.e[:len(rtl_e)]) == list(rtl_e)
    assert list(run.fine) == list(rtl_fine)

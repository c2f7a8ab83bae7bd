"""Loop model checks with known answers."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.table import read_errors
from model import linear, loop, registers
from model.errors import ModelError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "loop_filter_bench.sv"
FILTER = ROOT / "rtl" / "loop_filter.sv"
CLOSURE_BENCH = ROOT / "tests" / "cases" / "loop_closure_bench.sv"
DETECT_BENCH = ROOT / "tests" / "cases" / "lock_detect_bench.sv"
DETECT = ROOT / "rtl" / "lock_detect.sv"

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
    (49, 64, 19267584, 301056),
    (-1, 64, -393216, -6144),
    (49, 41, 12343296, 192864),
    (-1, 41, -251904, -3936),
])
def test_filter_terms(e, scale, proportional, integral):
    # Acquisition terms in 2^-19 code are the 16-bit terms times 8
    assert loop.proportional_term(e, 12 * scale) == proportional
    assert loop.integral_step(e, 12 * scale) == integral


@pytest.mark.parametrize("e, scale, proportional, integral", [
    (49, 64, 3211264, 15680),
    (-1, 64, -65536, -320),
    (-3, 41, -125952, -615),
])
def test_in_lock_terms(e, scale, proportional, integral):
    # kp_lock = 16 and ki_lock = 5: P = 16 s 64 e and I = 5 s e
    assert loop.proportional_term(e, 16 * scale, lock_gains=True) == proportional
    assert loop.integral_step(e, 5 * scale, lock_gains=True) == integral


def test_filter_first_step():
    # P = 512*6*64*49 = 9633792 and I = 8*6*64*49 = 150528, in 2^-19 code
    loop_filter = loop.LoopFilter(128)
    assert loop_filter.step(49) == 109
    assert (loop_filter.integrator, loop_filter.level, loop_filter.dither) == (66958336, 57324544, 5)


def test_in_lock_eighths_match_acquisition():
    # In-lock registers of 8 kp and 8 ki give the acquisition arithmetic bit for bit
    generator = np.random.default_rng(3)
    acquisition = loop.LoopFilter(100, 53, 6, 6)
    in_lock = loop.LoopFilter(100, 53, 1, 1, 48, 48)
    for e in 2 * generator.integers(-20, 20, 300) + 1:
        acquisition.step(int(e))
        in_lock.step(int(e), lock_gains=True)
        assert (in_lock.integrator, in_lock.level, in_lock.fine) == \
               (acquisition.integrator, acquisition.level, acquisition.fine)


def test_gain_change_keeps_the_state():
    loop_filter = loop.LoopFilter(128, 64, 6, 6, 16, 5)
    loop_filter.step(3)
    state = (loop_filter.integrator, loop_filter.level, loop_filter.dither)
    loop_filter.step(1, lock_gains=True)
    assert loop_filter.integrator == state[0] - 5 * 64
    assert loop_filter.level == loop_filter.integrator - 16 * 64 * 64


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
    # Long runs at full scale drive the level into both clamps at the lowest scale, and the gain set
    # changes in runs of random length
    generator = np.random.default_rng(seed)
    errors = list(2 * generator.integers(-128, 128, count) + 1)
    errors[40:80] = [255] * 40
    errors[120:420] = [-255] * 300
    valid = list(generator.random(count) > 0.1)
    gains = list(np.cumsum(generator.random(count) < 0.05) % 2)
    return [(int(e), int(v), int(g)) for e, v, g in zip(errors, valid, gains)]


@pytest.mark.parametrize("scale, preset, kp_lock, ki_lock", [(64, 128, 16, 5), (41, 20, 255, 1)])
def test_filter_against_rtl(tmp_path, scale, preset, kp_lock, ki_lock):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog or vvp not found on PATH")

    # Write the vectors and build the bench
    vectors = replay_vectors()
    (tmp_path / "vectors.txt").write_text("".join(f"{e} {v} {g}\n" for e, v, g in vectors))
    image = tmp_path / "bench"
    print("building the loop filter bench", flush=True)
    built = subprocess.run([iverilog, "-g2012", "-o", str(image), str(BENCH), str(FILTER)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr

    # Replay in Icarus
    print(f"replaying {len(vectors)} steps at scale {scale}, preset {preset}, in-lock gains {kp_lock}/{ki_lock}",
          flush=True)
    result = subprocess.run([vvp, "-n", str(image), f"+vectors={tmp_path / 'vectors.txt'}",
                             f"+scale={scale}", f"+preset={preset}", f"+kp_lock={kp_lock}",
                             f"+ki_lock={ki_lock}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [list(map(int, line.split()[2:])) for line in result.stdout.splitlines()
            if line.startswith("step ")]
    assert len(rows) == len(vectors), result.stdout[-2000:]

    # Compare every edge with the model's filter
    loop_filter = loop.LoopFilter(preset, scale, kp_lock=kp_lock, ki_lock=ki_lock)
    for step, ((e, valid, gains), row) in enumerate(zip(vectors, rows)):
        loop_filter.step(e, bool(valid), bool(gains))
        expected = [loop_filter.integrator, loop_filter.level, loop_filter.fine]
        assert row == expected, f"step {step}, e = {e}, valid = {valid}, in-lock gains {gains}"
    assert any(row[1] == 0 for row in rows) and any(row[1] == loop.CODE_MAX for row in rows)
    assert 0 < sum(gains for _, _, gains in vectors) < len(vectors)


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


@pytest.mark.parametrize("gain_hz, offset_hz, scale, jump_lsb, kp_lock, ki_lock",
                         [(333.3e3, 0.0, 61, 6.5, registers.TDC_PROPORTIONAL_LOCK, registers.TDC_INTEGRAL_LOCK),
                          (512.7e3, 0.37e6, 40, -7.25, 11, 3)])
def test_loop_against_rtl(tmp_path, gain_hz, offset_hz, scale, jump_lsb, kp_lock, ki_lock):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog or vvp not found on PATH")

    # Close pll_ctrl around a behavioural DCO, with a phase jump in lock that brings back the acquisition gains
    preset, target, edges, start, jump_edge = 140, 2, 700, 23.71, 400
    f_code0 = 16 * REF_HZ + offset_hz - gain_hz * preset
    nominal = 16 * REF_HZ
    settings = {"advance_code0": 256 * (f_code0 - nominal) / nominal,
                "advance_per_code": 256 * gain_hz / nominal, "phase": start,
                "preset": preset, "scale": scale, "target": target, "edges": edges,
                "jump_edge": jump_edge, "jump": jump_lsb, "kp_lock": kp_lock, "ki_lock": ki_lock}
    image = tmp_path / "closure"
    print("building the loop closure bench", flush=True)
    built = subprocess.run([iverilog, "-g2012", "-o", str(image), str(CLOSURE_BENCH),
                            *map(str, sorted((ROOT / "rtl").glob("*.sv")))],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    print(f"running {edges} references at gain {gain_hz:g} Hz, scale {scale}, {jump_lsb} LSB at edge {jump_edge}",
          flush=True)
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
    rtl_lock = np.array([int(row[5]) for row in rows[first + 2:]])
    print(f"loop closed at edge {first + 1}, phase error {rtl_error[0]:.4f} LSB at index 0")

    run = loop.simulate(f_code0, gain_hz, preset, len(rtl_fine), scale=scale, target=target,
                        start_error_lsb=rtl_error[0], kp_lock=kp_lock, ki_lock=ki_lock,
                        phase_steps={jump_edge - first: jump_lsb})
    gains = np.flatnonzero(np.diff(run.lock_gains.astype(int)))
    print(f"model: lock at index {np.flatnonzero(run.lock)[0]}, gain set changes at {gains.tolist()}")
    assert len(gains) == 3, "the run does not lock, step back to the acquisition gains and return"
    assert np.allclose(run.err_unwrapped_lsb, rtl_error, atol=1e-6)
    assert list(run.e[:len(rtl_e)]) == list(rtl_e)
    assert list(run.lock[:len(rtl_lock)].astype(int)) == list(rtl_lock)
    assert list(run.fine) == list(rtl_fine)


# lock_detect and the gain-set select

def tdc_reference(detect, e, valid=True):
    word = (detect.target + (e - 1) // 2) % 256
    return detect.step(e, valid, word, loop.phase2(word))


def locked_detector():
    detect = loop.LockDetect(2)
    for _ in range(loop.LOCK_REFS):
        tdc_reference(detect, 1)
    assert detect.lock and detect.lock_gains
    return detect


def test_lock_sets_the_gains_with_the_window():
    detect = loop.LockDetect(2)
    for count in range(loop.LOCK_REFS - 1):
        tdc_reference(detect, -1 if count % 3 else 1)
    assert not detect.lock and not detect.lock_gains
    tdc_reference(detect, 1)
    assert detect.lock and detect.lock_gains


def test_window_restarts_on_a_wide_or_invalid_code():
    for e, valid in ((3, True), (1, False)):
        detect = loop.LockDetect(2)
        for _ in range(100):
            tdc_reference(detect, 1)
        tdc_reference(detect, e, valid)
        for _ in range(loop.LOCK_REFS - 1):
            tdc_reference(detect, 1)
        assert not detect.lock
        tdc_reference(detect, -1)
        assert detect.lock


@pytest.mark.parametrize("first, second", [(5, 5), (-5, -5), (5, -11), (-11, 5)])
def test_two_large_references_bring_back_acquisition(first, second):
    detect = locked_detector()
    tdc_reference(detect, first)
    assert detect.lock_gains
    tdc_reference(detect, second)
    assert detect.lock and not detect.lock_gains


@pytest.mark.parametrize("errors", [(3, 3), (-3, -3), (5, 1, 5), (5, 3, -5)])
def test_references_within_two_lsb_or_apart_keep_the_gains(errors):
    detect = locked_detector()
    for e in errors:
        tdc_reference(detect, e)
    assert detect.lock_gains


def test_gains_return_after_128_good_references():
    detect = locked_detector()
    tdc_reference(detect, 9)
    tdc_reference(detect, 9)
    for _ in range(60):
        tdc_reference(detect, 1)
    tdc_reference(detect, 3)
    for _ in range(loop.RETURN_REFS - 1):
        tdc_reference(detect, -1)
    assert not detect.lock_gains
    tdc_reference(detect, 1)
    assert detect.lock and detect.lock_gains


def test_loss_of_lock_clears_the_gains():
    # Word 12 is 10 LSB from the target, past the 8 LSB that lock_detect allows
    detect = locked_detector()
    losses = [tdc_reference(detect, 21) for _ in range(loop.BAD_REFS)]
    assert losses == [False] * (loop.BAD_REFS - 1) + [True]
    assert not detect.lock and not detect.lock_gains


def test_loss_count_cleared_only_by_sixteen_good_references():
    for good, lost in ((15, True), (16, False)):
        detect = locked_detector()
        for _ in range(loop.BAD_REFS - 1):
            tdc_reference(detect, 21)
        for _ in range(good):
            tdc_reference(detect, 1)
        assert tdc_reference(detect, 21) == lost


def test_bang_bang_window_needs_the_flop_to_toggle():
    # Words 2 and 1 sit either side of the phase 2 edge in the same count
    detect = loop.LockDetect(2, bang_bang=True, word=2, phase2=True)
    for _ in range(40):
        detect.step(1, True, 2, True)
    assert detect.in_window == 0

    # The first toggle is judged on the flop's held count, so the window starts a reference later
    for count in range(loop.LOCK_REFS):
        word = 2 if count % 2 else 1
        detect.step(1, True, word, loop.phase2(word))
    assert not detect.lock
    detect.step(-1, True, 1, False)
    assert detect.lock and detect.lock_gains


def bang_bang_locked_detector(boundary):
    """A bang-bang detector locked with its flop toggling about the target's boundary plus boundary LSB"""
    detect = loop.LockDetect(2, bang_bang=True, word=2 + boundary, phase2=True)
    for count in range(loop.LOCK_REFS + 2):
        word = (2 + boundary - count % 2) % 256
        detect.step(2 * loop.signed_word(word - 2) + 1, True, word, loop.phase2(word))
    assert detect.lock and detect.lock_gains
    return detect


@pytest.mark.parametrize("boundary", [16, -16, 32])
def test_bang_bang_lock_holds_on_another_boundary(boundary):
    detect = bang_bang_locked_detector(boundary)
    assert detect.lock_point == (2 + boundary) % 256
    for count in range(4 * loop.BAD_REFS):
        word = (2 + boundary - count % 2) % 256
        assert not detect.step(2 * loop.signed_word(word - 2) + 1, True, word, loop.phase2(word))
    assert detect.lock and detect.lock_gains


def test_bang_bang_lock_is_lost_off_its_boundary():
    # The target's own boundary is 16 LSB from the one the window locked on
    detect = bang_bang_locked_detector(16)
    losses = [detect.step(1, True, 2, True) for _ in range(loop.BAD_REFS)]
    assert losses == [False] * (loop.BAD_REFS - 1) + [True]


def count_only_reference(detect, phase_lsb):
    """Step a detector with the count-only word and the true phase 2 flop of a phase in LSB"""
    word = math.floor(detect.target + phase_lsb) % 256
    counted = loop.count_word(word)
    return detect.step(2 * loop.signed_word(counted - detect.target) + 1, False, counted, loop.phase2(word))


def count_only_locked_detector():
    detect = loop.LockDetect(2, bang_bang=True, word=0, phase2=False)
    for count in range(loop.LOCK_REFS + 2):
        count_only_reference(detect, -0.5 if count % 2 else 0.5)
    assert detect.lock and detect.lock_gains
    return detect


def test_flop_run_with_invalid_codes_brings_back_acquisition():
    # The flop held for RUN_REFS references, with e at the count's -3 throughout
    detect = count_only_locked_detector()
    for _ in range(loop.RUN_REFS - 1):
        count_only_reference(detect, 0.5)
    assert detect.lock_gains
    count_only_reference(detect, 0.5)
    assert detect.lock and not detect.lock_gains


def test_flop_run_with_valid_codes_keeps_the_gains():
    detect = loop.LockDetect(2, bang_bang=True, word=2, phase2=True)
    for count in range(loop.LOCK_REFS + 1):
        word = 2 if count % 2 else 1
        detect.step(1 if word == 2 else -1, True, word, loop.phase2(word))
    assert detect.lock and detect.lock_gains
    for _ in range(2 * loop.RUN_REFS):
        detect.step(1, True, 2, True)
    assert detect.lock and detect.lock_gains


def test_gains_return_after_a_flop_run():
    detect = count_only_locked_detector()
    for _ in range(loop.RUN_REFS):
        count_only_reference(detect, 0.5)
    assert not detect.lock_gains
    for count in range(loop.RETURN_REFS - 1):
        count_only_reference(detect, -0.5 if count % 2 == 0 else 0.5)
    assert not detect.lock_gains
    count_only_reference(detect, -0.5)
    assert detect.lock and detect.lock_gains


def detect_vectors(bang_bang, count=8000, seed=11):
    """e, validity, phase word and phase 2 flop for each reference, with locks, flop runs and large errors"""
    generator = np.random.default_rng(seed)
    phases, valid = [], []
    while len(phases) < count:
        # Toggle the flop about the target's boundary or a neighbour for long enough to lock or to return to
        # the in-lock gains
        boundary = 16 * int(generator.choice([0, 0, 1, -1]))
        block = int(generator.integers(1, 9))
        codes = generator.choice(["valid", "invalid", "mixed"])
        settle = [boundary + (0.5 if k // block % 2 == 0 else -0.5) for k in range(int(generator.integers(130, 200)))]
        phases += settle
        valid += [codes == "valid" or (codes == "mixed" and generator.random() < 0.5) for _ in settle]

        # Then hold the flop, step the phase far off, or stay off long enough to lose lock
        kind = generator.choice(["run", "far", "bad"], p=[0.5, 0.35, 0.15])
        if kind == "run":
            segment = [generator.choice([-1, 1]) * generator.uniform(0.2, 1.8)] * int(generator.integers(6, 20))
        elif kind == "far":
            segment = list(generator.choice([-1, 1]) * generator.uniform(2.5, 12.0, int(generator.integers(1, 4))))
        else:
            segment = [generator.choice([-1, 1]) * generator.uniform(9.0, 14.0)] * int(generator.integers(60, 90))
        segment = [boundary + phase for phase in segment]
        codes = generator.choice(["valid", "invalid", "mixed"])
        phases += segment
        valid += [codes == "valid" or (codes == "mixed" and generator.random() < 0.5) for _ in segment]

    # Form the decoder's outputs, the count alone where the code is invalid
    vectors = []
    for phase, code_valid in zip(phases[:count], valid[:count]):
        word = math.floor(2 + phase) % 256
        flop = loop.phase2(word)
        if not code_valid:
            word = loop.count_word(word)
        vectors.append((2 * loop.signed_word(word - 2) + 1, int(code_valid), word, int(flop)))
    return vectors


@pytest.mark.parametrize("bang_bang", [True, False])
def test_lock_detect_against_rtl(tmp_path, bang_bang):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog or vvp not found on PATH")

    # Write the vectors and build the bench
    vectors = detect_vectors(bang_bang)
    (tmp_path / "vectors.txt").write_text("".join(" ".join(map(str, vector)) + "\n" for vector in vectors))
    image = tmp_path / "bench"
    print("building the lock detector bench", flush=True)
    built = subprocess.run([iverilog, "-g2012", "-o", str(image), str(DETECT_BENCH), str(DETECT)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr

    # Replay in Icarus
    print(f"replaying {len(vectors)} references, bang-bang {int(bang_bang)}", flush=True)
    result = subprocess.run([vvp, "-n", str(image), f"+vectors={tmp_path / 'vectors.txt'}",
                             f"+bang_bang={int(bang_bang)}"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [list(map(int, line.split()[2:])) for line in result.stdout.splitlines() if line.startswith("step ")]
    assert len(rows) == len(vectors), result.stdout[-2000:]

    # Compare every edge with the model's detector, and note what cleared the in-lock gains
    e, code_valid, word, flop = vectors[0]
    detect = loop.LockDetect(2, bang_bang, word, bool(flop))
    causes = {"run": 0, "large": 0, "loss": 0, "return": 0}
    lock_points = set()
    run = 0
    previous = None
    for step, ((e, code_valid, word, flop), row) in enumerate(zip(vectors, rows)):
        run = run + 1 if flop == previous else 1
        previous = flop
        before = detect.lock_gains
        loss = detect.step(e, bool(code_valid), word, bool(flop))
        expected = [int(detect.lock), int(detect.lock_gains), int(loss)]
        assert row == expected, f"step {step}, e = {e}, valid = {code_valid}, word = {word}, flop = {flop}"
        if detect.lock:
            lock_points.add(detect.lock_point)
        if loss:
            causes["loss"] += 1
        elif before and not detect.lock_gains:
            causes["run" if run >= loop.RUN_REFS and not code_valid else "large"] += 1
        elif detect.lock and detect.lock_gains and not before:
            causes["return"] += 1
    print(f"in-lock gains cleared by {causes['run']} runs and {causes['large']} large errors, "
          f"returned {causes['return']} times, {causes['loss']} losses of lock, "
          f"{len(lock_points)} lock points")
    assert causes["large"] and causes["return"] and causes["loss"]
    assert len(lock_points) == (3 if bang_bang else 1)
    assert bool(causes["run"]) == bang_bang

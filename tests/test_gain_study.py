"""Inputs of the in-lock gain study, as the model bench writes them"""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]

import loop_model  # noqa: E402
from model import gain_study, sampled  # noqa: E402
from model.errors import ModelError  # noqa: E402
from model.noise import PhaseNoise  # noqa: E402

REF_HZ = 40e6


def made_up_noise():
    f_hz = np.geomspace(1e3, 100e6, 101)
    thermal = 2e-10 * (1e6 / f_hz) ** 2
    return PhaseNoise(16 * REF_HZ, f_hz, {"fine_dac_flicker": thermal * 1e6 / f_hz, "fine_dac_white": thermal / 4,
                                          "ring_white": thermal}, ("fine_dac",))


def write_corner(folder, corner, changes=None):
    lock = sampled.mode_lock_point("tdc", 16 * REF_HZ - 448e3 * 73.6, 448e3, 48, taps=(0.65, 0.34, 0.01))
    (folder / corner).mkdir(parents=True, exist_ok=True)
    path = folder / corner / gain_study.INPUTS_FILE
    gain_study.write_inputs(path, corner, lock, made_up_noise(), 48)
    if changes:
        record = json.loads(path.read_text())
        record.update(changes)
        path.write_text(json.dumps(record))
    return lock


def test_inputs_read_back(tmp_path):
    lock = write_corner(tmp_path, "ss_hot")
    point, noise = gain_study.read_inputs(tmp_path, "ss_hot")
    print(f"read back {point}")
    assert point["gain_hz"] == lock.gain_hz and point["scale"] == 48 and point["taps"] == lock.taps
    assert sampled.mode_lock_point("tdc", **point).code == pytest.approx(73.6)
    assert np.allclose(noise.total(), made_up_noise().total())
    assert set(noise.sources()) == {"fine_dac", "ring_white"}


def test_missing_inputs_fail(tmp_path):
    write_corner(tmp_path, "tt")
    with pytest.raises(ModelError, match="no lock point"):
        gain_study.read_inputs(tmp_path, "ff_cold")


@pytest.mark.parametrize("changes, message", [({"corner": "tt"}, "holds corner"), ({"scale": "wide"}, "no lock point"),
                                               ({"noise": {"f0_hz": 640e6}}, "no lock point")])
def test_garbled_inputs_fail(tmp_path, changes, message):
    write_corner(tmp_path, "ss_hot", changes)
    with pytest.raises(ModelError, match=message):
        gain_study.read_inputs(tmp_path, "ss_hot")


def test_spread_suffixes():
    assert [loop_model.suffix(factor) for factor in (0.8, 1.0, 1.2)] == ["_gain_0p8", "", "_gain_1p2"]


def test_in_lock_peaking_rises_with_the_integral_gain():
    # Ki falling further than Kp lowers the peaking, in both orders of the candidates
    lock = sampled.mode_lock_point("bang_bang", 16 * REF_HZ - 448e3 * 73.6, 448e3, 48, taps=(0.65, 0.34, 0.01))
    peaking = {}
    for ki_lock in (14, 42):
        lock.kp_lock, lock.ki_lock = 21, ki_lock
        peaking[ki_lock] = sampled.lock_figures("bang_bang", lock, made_up_noise())[2]
    print(f"bang-bang in lock, kp_lock 21: peaking {peaking}")
    assert peaking[14] < peaking[42]


def entries(*figures):
    return [{"kp_lock": index, "ki_lock": index, "run_s": run_ps * 1e-12, "worst": worst}
            for index, (run_ps, worst) in enumerate(figures)]


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_keeps_the_jitter_row_first(reverse):
    # 16 ps meets the peaking but not the 15 ps row, so the least peaking of those inside 13.5 ps wins
    ranked = entries((16.0, 1.2), (13.0, 6.0), (12.0, 9.0))
    chosen, within, met = gain_study.choose("tdc", ranked[::-1] if reverse else ranked)
    print(f"chosen {[(entry['run_s'], entry['worst']) for entry in chosen]}")
    assert (chosen[0]["run_s"], chosen[0]["worst"]) == (13.0e-12, 6.0)
    assert within == 2 and not met


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_takes_least_jitter_where_the_peaking_is_met(reverse):
    ranked = entries((22.0, 1.4), (20.0, 1.1), (10.0, 4.0))
    chosen, within, met = gain_study.choose("bang_bang", ranked[::-1] if reverse else ranked)
    assert (chosen[0]["run_s"], chosen[0]["worst"]) == (20.0e-12, 1.1)
    assert within == 3 and met


def test_choice_falls_back_on_least_jitter():
    chosen, within, met = gain_study.choose("tdc", entries((20.0, 1.0), (17.0, 5.0)))
    assert chosen[0]["run_s"] == 17.0e-12 and within == 0 and not met

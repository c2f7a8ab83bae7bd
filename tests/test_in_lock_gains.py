"""In-lock gain registers and the detector's gain in lock"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import loop, registers, sampled

REGISTERS = Path(__file__).resolve().parent.parent / "rtl" / "registers.sv"


def reset_values(text):
    """Reset value of every gain register, read from its 8'd reset assignment"""
    values = {}
    for name in registers.RESET:
        found = re.findall(rf"^\s*{name}\s*<=\s*8'd(\d+)\s*;", text, re.MULTILINE)
        assert len(found) == 1, f"{name}: {len(found)} reset assignments of the form {name} <= 8'dN found"
        values[name] = int(found[0])
    return values


def test_model_gains_are_the_rtl_reset_values():
    print(f"reading {REGISTERS}")
    assert reset_values(REGISTERS.read_text()) == registers.RESET


def test_reset_reader_fails_on_a_missing_or_garbled_line():
    lines = [f"            {name:<22} <= 8'd{value};" for name, value in registers.RESET.items()]
    assert reset_values("\n".join(lines)) == registers.RESET
    with pytest.raises(AssertionError, match="bang_integral_lock"):
        reset_values("\n".join(line for line in lines if "bang_integral_lock" not in line))
    with pytest.raises(AssertionError, match="tdc_integral_lock"):
        reset_values("\n".join(line.replace("<= 8'd", "<= 8'h") if "tdc_integral_lock" in line else line
                                for line in lines))


def test_in_lock_gains_are_eighths():
    lock = sampled.mode_lock_point("tdc", 600e6, 320e3, 64)
    lock.kp_lock, lock.ki_lock = 8 * lock.kp, 8 * lock.ki
    assert sampled.lock_gains(lock) == pytest.approx(sampled.register_gains(lock), rel=1e-12)
    lock.kp_lock, lock.ki_lock = 16, 5
    assert sampled.lock_gains(lock) == pytest.approx((2 / 16, 5 / 8 / 1024))


# A Gaussian phase of known sigma about the lock point

@pytest.mark.parametrize("sigma", [0.05, 0.1, 0.3])
def test_two_level_detector_gain(sigma):
    expected = math.sqrt(2 / math.pi) / sigma
    for mode in ("bang_bang", "tdc"):
        gain, _ = sampled.detector_point(mode, sigma)
        print(f"{mode} at sigma {sigma} LSB: {gain:.4f} per LSB against {expected:.4f}")
        assert gain == pytest.approx(expected, rel=1e-3 if mode == "bang_bang" or sigma < 0.2 else 0.02)


@pytest.mark.parametrize("sigma", [3.0, 6.0])
def test_tdc_gain_returns_to_two(sigma):
    gain, error = sampled.detector_point("tdc", sigma)
    print(f"tdc at sigma {sigma} LSB: {gain:.4f} per LSB, error {error:.4f} LSB^2")
    assert gain == pytest.approx(2.0, rel=0.005)
    assert error == pytest.approx(1 / 12, rel=0.02)


@pytest.mark.parametrize("mode, sigma", [("bang_bang", 0.15), ("tdc", 0.15), ("tdc", 4.0)])
def test_detector_gain_of_the_model_quantizers(mode, sigma):
    # E[x e] / sigma^2 of the run's own quantizers, in both signs of x
    phase = np.random.default_rng(17).normal(0.0, sigma, 200000)
    words = [loop.detector(value, 2)[0] for value in phase]
    if mode == "bang_bang":
        e = np.array([1 if loop.phase2(word) else -1 for word in words])
    else:
        e = np.array([loop.detector(value, 2)[1] for value in phase])
    measured = float(np.mean(phase * e)) / sigma**2
    expected, _ = sampled.detector_point(mode, sigma)
    print(f"{mode} at sigma {sigma} LSB: {measured:.4f} per LSB from samples, {expected:.4f} expected")
    assert measured == pytest.approx(expected, rel=0.02)

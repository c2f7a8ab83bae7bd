# Lock point of the model bench
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]

import loop_model  # noqa: E402
from simulation import BenchError  # noqa: E402

TARGET_HZ = 640e6


def chord(code_low=40, code_high=104, gain_hz=450e3, f_low_hz=620e6):
    return SimpleNamespace(code_low=code_low, code_high=code_high, gain_hz=gain_hz, f_low_hz=f_low_hz)


def linear_currents(step, lsb=240e-9):
    return {code: 80e-6 + lsb * (code - step.code_low) for code in range(256)}


def test_even_steps_give_the_chord():
    step = chord()
    point, gain = loop_model.lock_step(step, linear_currents(step), 84, TARGET_HZ)
    assert gain == pytest.approx(450e3)
    assert point == pytest.approx(40 + 20e6 / 450e3)


def test_half_weight_unary_cells_double_the_step():
    # Binary LSBs of one unit and unary cells of eight units instead of sixteen
    step = chord()
    currents = {code: 1e-7 * ((code & 15) + 8 * (code >> 4)) for code in range(256)}
    point, gain = loop_model.lock_step(step, currents, 84, TARGET_HZ)
    assert gain == pytest.approx(2 * 450e3)
    assert abs(point - 84) <= loop_model.LOCK_WINDOW


def test_no_rising_step_at_the_target():
    step = chord()
    with pytest.raises(BenchError, match="no rising step"):
        loop_model.lock_step(step, linear_currents(step), 200, TARGET_HZ)


def test_falling_current_is_refused():
    step = chord()
    currents = {code: 100e-6 - 1e-7 * code for code in range(256)}
    with pytest.raises(BenchError, match="does not rise"):
        loop_model.lock_step(step, currents, 84, TARGET_HZ)

# Calibration error and the codes of the gain bench
import json
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]

import gain  # noqa: E402
import tuning_points  # noqa: E402
from simulation import BenchError  # noqa: E402


def test_exact_scale_has_no_error():
    # 64 times 320 kHz over a 455 kHz chord is 45.01, so a scale of 45 reads 0.02% low
    assert gain.calibration_error_pct(45, 455e3) == pytest.approx(100 * (45 * 455e3 / (64 * 320e3) - 1))
    assert gain.calibration_error_pct(64, 320e3) == pytest.approx(0.0)


def test_error_sign_follows_the_scale():
    assert gain.calibration_error_pct(54, 455.6e3) == pytest.approx(20.13, abs=0.01)
    assert gain.calibration_error_pct(38, 455.6e3) == pytest.approx(-15.46, abs=0.01)
    assert gain.calibration_error_pct(32, 320e3) == pytest.approx(-50.0)
    assert gain.calibration_error_pct(128, 320e3) == pytest.approx(100.0)


@pytest.mark.parametrize("scale, chord_hz", [(0, 455e3), (45, 0.0), (45, -455e3), (45, float("nan"))])
def test_garbled_calibration_is_refused(scale, chord_hz):
    with pytest.raises(BenchError):
        gain.calibration_error_pct(scale, chord_hz)


def test_current_codes_hold_the_chord_and_the_window():
    step = SimpleNamespace(code_low=62, code_high=126)
    codes = gain.current_codes(step, 89)
    assert codes[0] == 62 and codes[-1] == 126
    assert set(range(89 - 16, 89 + 17)) <= set(codes)
    assert codes == sorted(set(codes))
    edge = gain.current_codes(SimpleNamespace(code_low=191, code_high=255), 250)
    assert max(edge) == 255 and min(edge) == 191


def test_calibration_codes_are_read_from_a_result():
    assert tuning_points.calibration_codes({"mode": "tdc", "cal_codes": [62, 126]}) == (62, 126)


@pytest.mark.parametrize("codes", [None, [62], [62, 127], [126, 62], [-1, 63], [192, 256], ["62", "126"],
                                   [62.0, 126.0], [True, 65]])
def test_garbled_calibration_codes_are_refused(codes):
    entry = json.loads(json.dumps({"mode": "tdc", "cal_codes": codes}))
    with pytest.raises(BenchError, match="calibration codes"):
        tuning_points.calibration_codes(entry)


def test_lock_estimate_follows_the_chord():
    step = SimpleNamespace(code_low=62, code_high=126, f_low_hz=628.0e6, gain_hz=458e3)
    assert gain.lock_estimate(step, 640e6) == 88
    assert gain.lock_estimate(step, 700e6) == 219
    assert gain.lock_estimate(step, 500e6) == 0
    assert gain.lock_estimate(step, 900e6) == 255

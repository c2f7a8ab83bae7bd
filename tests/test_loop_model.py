"""Loop model with the DAC's step and noise"""

import math
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy import signal

from model import linear, loop, plots, sampled
from model.errors import ModelError
from model.noise import PhaseNoise

REF_HZ = 40e6
NOMINAL_GAIN_HZ = 320e3
NOMINAL_K = 0.128
LSB_S = 1 / (256 * REF_HZ)
LSB_RAD = 2 * math.pi / 16
FILTER = Path(__file__).resolve().parent.parent / "rtl" / "loop_filter.sv"

# model/README.md, Linear loop, reset registers
README_FIGURES = [(0.8, 0.742, 1.22), (1.0, 0.971, 1.04), (1.2, 1.241, 0.92)]

# Architecture, Budgets: a DAC lag of 10 to 20 ns at +20% gain
LAG_FIGURES = [(10e-9, 1.33), (15e-9, 1.38), (20e-9, 1.42)]


def grid():
    return np.geomspace(1e3, 100e6, 401)


def ring_noise(level_dbc=-100.0, corner_hz=1e6):
    """1/f^2 noise at level_dbc at 1 MHz, with a 1/f^3 part meeting it at corner_hz"""
    f_hz = grid()
    thermal = 2 * 10 ** (level_dbc / 10) * (1e6 / f_hz) ** 2
    flicker = thermal * corner_hz / f_hz
    return PhaseNoise(16 * REF_HZ, f_hz, {"thermal": thermal, "flicker": flicker})


def white_noise(s_phi):
    f_hz = grid()
    return PhaseNoise(16 * REF_HZ, f_hz, {"white": np.full_like(f_hz, s_phi)})


def lock_point(code=128.5, gain_hz=NOMINAL_GAIN_HZ, scale=64, kp=6, ki=6, taps=(1.0,), kp_lock=None, ki_lock=None):
    """A lock point whose in-lock gains equal its acquisition gains unless given"""
    return sampled.LockPoint(f_code0_hz=16 * REF_HZ - gain_hz * code, gain_hz=gain_hz, scale=scale, kp=kp,
                             ki=ki, kp_lock=8 * kp if kp_lock is None else kp_lock,
                             ki_lock=8 * ki if ki_lock is None else ki_lock, taps=taps)


def lag_step(tau_s, stop_s=300e-9):
    """First-order DAC step sampled at the DCO's mid-periods"""
    times = np.arange(0.5, stop_s * 16 * REF_HZ) / (16 * REF_HZ)
    return SimpleNamespace(times_s=times, response=1 - np.exp(-times / tau_s))


# Linear loop

@pytest.mark.parametrize("factor, bw_mhz, peaking_db", README_FIGURES)
def test_ideal_taps_match_readme(factor, bw_mhz, peaking_db):
    bw_hz, peaking = linear.loop_figures(NOMINAL_GAIN_HZ * factor, 64, 6, 6, REF_HZ, [1.0])
    print(f"gain x{factor}: {bw_hz / 1e6:.4f} MHz, {peaking:.3f} dB")
    assert bw_hz / 1e6 == pytest.approx(bw_mhz, abs=0.001)
    assert peaking == pytest.approx(peaking_db, abs=0.01)


@pytest.mark.parametrize("tau_s, bw_mhz", LAG_FIGURES)
def test_dac_lag_raises_bandwidth(tau_s, bw_mhz):
    taps = linear.dac_taps(lag_step(tau_s), REF_HZ)
    bw_hz, peaking = linear.loop_figures(1.2 * NOMINAL_GAIN_HZ, 64, 6, 6, REF_HZ, taps)
    print(f"lag {tau_s * 1e9:.0f} ns: taps {np.round(taps[:4], 4)}, {bw_hz / 1e6:.4f} MHz, {peaking:.3f} dB")
    assert bw_hz / 1e6 == pytest.approx(bw_mhz, abs=0.01)
    assert bw_hz > 1.241e6


def test_instant_step_taps():
    times = np.arange(0, 100) / (16 * REF_HZ)
    taps = linear.dac_taps(SimpleNamespace(times_s=times, response=np.ones(100)), REF_HZ)
    print(f"taps {taps}")
    assert taps[0] == pytest.approx(1.0)
    assert np.allclose(taps[1:], 0.0)


def test_lag_taps_by_hand():
    # h0 = 1 - (tau/T)(1 - exp(-T/tau)), and the taps add up to one step
    tau_s, period = 10e-9, 1 / REF_HZ
    taps = linear.dac_taps(lag_step(tau_s), REF_HZ)
    assert taps[0] == pytest.approx(1 - tau_s / period * (1 - math.exp(-period / tau_s)), abs=2e-3)
    assert taps.sum() == pytest.approx(1.0, abs=1e-9)


def test_tail_extends_a_short_step():
    # A lag cut off at 30 ns and run on by its own time constant gives the taps of the whole step
    whole = linear.dac_taps(lag_step(15e-9), REF_HZ)
    short = lag_step(15e-9, stop_s=30e-9)
    short.tail_s = 15e-9
    cut = linear.dac_taps(short, REF_HZ)
    print(f"whole {np.round(whole[:4], 4)}, cut and extended {np.round(cut[:4], 4)}")
    assert np.allclose(cut[:4], whole[:4], atol=2e-3)
    short.tail_s = -1.0
    with pytest.raises(ModelError):
        linear.dac_taps(short, REF_HZ)
    del short.tail_s
    with pytest.raises(ModelError, match="settled"):
        linear.dac_taps(short, REF_HZ)


def test_measured_gain_scale_quantization():
    # The scale register steps the loop gain by 1/64
    figures = [linear.loop_figures(NOMINAL_GAIN_HZ, scale, 6, 6)[0] for scale in (63, 64, 65)]
    print(f"scale 63, 64, 65: {[round(value / 1e6, 4) for value in figures]} MHz")
    assert figures[0] < figures[1] < figures[2]


# Time-domain loop

def test_tdc_limit_cycle_by_hand():
    # At a lock code of N + 1/2 the code toggles between N and N + 1, so the phase moves K/2 a
    # reference, and the sign reaches the phase three references late: a 10-reference triangle from
    # -3K/2 to +K, whose rms about its mean is 3K/4.
    result = sampled.run("tdc", lock_point(), 6000)
    phase = result.phase_lsb[2000:]
    e = result.e[2000:]
    changes = np.nonzero(np.diff(e))[0]
    print(f"e changes every {np.unique(np.diff(changes))} references, phase {phase.min():.4f} to {phase.max():.4f}")
    assert set(np.diff(changes)) == {5}
    assert phase.max() - phase.min() == pytest.approx(5 * NOMINAL_K / 2, abs=1e-9)
    assert phase.std() == pytest.approx(3 * NOMINAL_K / 4, abs=1e-9)

    # The PSD integral holds the same figure, all of it in band
    f_hz, psd = signal.welch(phase * LSB_S, fs=REF_HZ, nperseg=2000)
    assert sampled.band_rms(f_hz, psd) == pytest.approx(3 * NOMINAL_K / 4 * LSB_S, rel=0.01)


def test_synthesized_white_noise():
    s_phi = 1e-9
    phase = sampled.synthesize(white_noise(s_phi), 2**18, REF_HZ, np.random.default_rng(3))
    f_hz, psd = signal.welch(phase, fs=REF_HZ, nperseg=2**15)
    rms = sampled.band_rms(f_hz, psd)
    print(f"synthesized {rms:.5f} rad against {math.sqrt(s_phi * (20e6 - 10e3)):.5f}")
    assert rms == pytest.approx(math.sqrt(s_phi * (20e6 - 10e3)), rel=0.02)


def test_synthesis_is_seeded():
    first = sampled.synthesize(ring_noise(), 4096, REF_HZ, np.random.default_rng(7))
    again = sampled.synthesize(ring_noise(), 4096, REF_HZ, np.random.default_rng(7))
    other = sampled.synthesize(ring_noise(), 4096, REF_HZ, np.random.default_rng(8))
    assert np.array_equal(first, again) and not np.array_equal(first, other)


def test_white_noise_cross_check():
    # At the TDC's linear 2 per LSB the DCO's white noise leaves through 1 - T of the acquisition loop
    s_phi = (3 * LSB_RAD) ** 2 / (REF_HZ / 2)
    _, _, figures = sampled.cross_check(lock_point(), white_noise(s_phi), 2.0, 1 / 12, gains=sampled.register_gains)
    system = linear.closed_loop(NOMINAL_K, 6 / 16, 6 / 1024)
    f_hz = np.geomspace(10e3, 20e6, 4000)
    rejection = np.abs(1 - linear.frequency_response(system, f_hz)) ** 2
    expected = math.sqrt(np.trapezoid(s_phi * rejection, f_hz)) / (2 * math.pi * 16 * REF_HZ)
    print(f"linearised {figures['dco'] * 1e12:.2f} ps, white noise through 1 - T {expected * 1e12:.2f} ps")
    assert figures["dco"] == pytest.approx(expected, rel=1e-3)


def test_run_that_never_locks_is_refused():
    # 3 LSB rms of white phase keeps e off the two levels, so the lock window never completes
    s_phi = (3 * LSB_RAD) ** 2 / (REF_HZ / 2)
    with pytest.raises(ModelError, match="in-lock gains are not in use"):
        sampled.jitter("tdc", lock_point(), white_noise(s_phi), seed=5, refs=2**16)


def test_run_steps_to_the_in_lock_gains():
    # A noiseless TDC loop at its lock point sits on e = +-1 from the start, so the window completes
    # at the 128th reference and the next sample is filtered with the in-lock gains
    result = sampled.run("tdc", lock_point(kp_lock=16, ki_lock=5), 400)
    print(f"lock at {np.flatnonzero(result.lock)[0]}, in-lock gains from {result.gains_from()}")
    assert set(np.abs(result.e).tolist()) == {1}
    assert np.flatnonzero(result.lock)[0] == loop.LOCK_REFS - 1
    assert result.gains_from() == loop.LOCK_REFS
    assert result.lost_after(0) is None


@pytest.mark.parametrize("mode, kp, ki", [("tdc", 6, 6), ("bang_bang", 8, 16)])
def test_run_against_linearised_loop(mode, kp, ki):
    result = sampled.jitter(mode, lock_point(code=128.3, gain_hz=330e3, scale=62, kp=kp, ki=ki), ring_noise(),
                            seed=1, refs=2**17)
    print(f"{mode}: run {result.rms_s * 1e12:.2f} ps, linearised {result.linear_s['total'] * 1e12:.2f} ps, "
          f"{result.cpu_s:.1f} CPU s")
    assert result.rms_s == pytest.approx(result.linear_s["total"], rel=0.1)
    assert result.cpu_s < 30


def test_count_word():
    # The late count steps at fraction 10, so words 250 to 9 read as count 0
    assert [loop.count_word(word) for word in (249, 250, 0, 9, 10, 25, 26)] == [240, 0, 0, 0, 16, 16, 32]


@pytest.mark.parametrize("count_only, holds", [(True, True), (False, True), (True, False)])
def test_bang_bang_step_in_lock(monkeypatch, count_only, holds):
    # A 0.5 MHz step is 0.2 LSB a reference. With every code invalid, e stays at -3 until the phase is
    # 8 LSB off, so only the flop's run brings back the acquisition gains in time.
    if not holds:
        monkeypatch.setattr(loop, "RUN_REFS", 32)
    lock = lock_point(code=65.3, kp=8, ki=16, kp_lock=16, ki_lock=24)
    settle, refs = 1024, 2048
    offset = np.zeros(refs)
    offset[settle:] = 0.5e6 / REF_HZ * 16
    result = sampled.run("bang_bang", lock, refs, offset_lsb=offset, count_only=count_only)
    cleared = settle + int(np.flatnonzero(~result.lock_gains[settle:])[0])
    peak = float(np.max(np.abs(result.phase_lsb[settle:])))
    print(f"count only {count_only}: acquisition gains {cleared - settle} references after the step, "
          f"phase peaks at {peak:.2f} LSB")
    assert result.lock_gains[settle - 1]
    if holds:
        assert cleared - settle <= loop.RUN_REFS + 4
        assert peak < 8 and result.lost_after(settle) is None and result.lock_gains[-1]
    else:
        assert peak > 8 and result.lost_after(settle) is not None


def test_phase2_flop():
    # Bit 2 of the thermometer code is set for p mod 16 from 2 to 9
    assert [sampled.phase2(word) for word in range(16)] == [False] * 2 + [True] * 8 + [False] * 6
    assert sampled.phase2(18) and not sampled.phase2(17)


def test_bang_bang_step_matches_rtl_terms():
    # P = 512 kp s and I = 8 ki s in 2^-19 code, with the sign of the phase 2 flop
    scale, kp, ki = 64, 8, 16
    for phase_lsb, sign in ((0.3, 1), (-0.3, -1), (7.9, 1), (8.2, -1)):
        word, _ = loop.detector(phase_lsb, 2)
        e = 1 if sampled.phase2(word) else -1
        assert e == sign
        loop_filter = loop.LoopFilter(128, scale, kp, ki)
        loop_filter.step(e)
        assert loop_filter.integrator == (128 << 19) - sign * 8 * ki * scale
        assert loop_filter.level == loop_filter.integrator - sign * 512 * kp * scale


def test_bang_bang_first_codes():
    result = sampled.run("bang_bang", lock_point(code=128.0, kp=8, ki=16), 4)
    print(f"e {result.e.tolist()}, fine {result.fine.tolist()}")
    assert result.e[0] == 1
    assert list(result.fine[:2]) == [128, 128]
    assert result.fine[2] == 127


BANG_BENCH = """`timescale 1ns / 1ps
module bang_bench;
    logic ref_clock = 1'b0, reset_n = 1'b0, closed = 1'b0, phase2 = 1'b0, lock_gains = 1'b0;
    logic [7:0] fine;
    int handle, value, step;
    always #12.5 ref_clock = ~ref_clock;
    loop_filter dut (.ref_clock(ref_clock), .reset_n(reset_n), .closed(closed), .bang_bang(1'b1),
        .lock_gains(lock_gains), .preset(8'd%(preset)d), .phase_error(9'sd1), .valid(1'b0), .phase2(phase2),
        .gain_scale(8'd%(scale)d), .tdc_proportional(8'd6), .tdc_integral(8'd6),
        .bang_proportional(8'd%(kp)d), .bang_integral(8'd%(ki)d), .tdc_proportional_lock(8'd16),
        .tdc_integral_lock(8'd5), .bang_proportional_lock(8'd%(kp_lock)d), .bang_integral_lock(8'd%(ki_lock)d),
        .fine(fine));
    initial begin
        handle = $fopen("%(vectors)s", "r");
        #3 reset_n = 1'b1;
        repeat (3) @(posedge ref_clock);
        step = 0;
        while ($fscanf(handle, "%%d\\n", value) == 1) begin
            @(negedge ref_clock);
            closed = 1'b1;
            phase2 = value[0];
            lock_gains = value[1];
            @(posedge ref_clock);
            #1;
            $display("step %%0d %%0d %%0d %%0d", step, dut.integrator, dut.level, fine);
            step = step + 1;
        end
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("scale, preset, clamps", [(64, 128, False), (41, 3, True)])
def test_bang_bang_filter_against_rtl(tmp_path, scale, preset, clamps):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog or vvp not found on PATH")

    # Replay a phase 2 sequence with a long run down, into the lower clamp from a low preset, with the
    # gain set changing in runs of random length
    generator = np.random.default_rng(11)
    flops = list(generator.integers(0, 2, 300)) + [1] * 400 + list(generator.integers(0, 2, 100))
    gains = list(np.cumsum(generator.random(len(flops)) < 0.05) % 2)
    gains[300:700] = [0] * 400
    (tmp_path / "flops.txt").write_text("".join(f"{2 * int(gain) + int(bit)}\n" for bit, gain in zip(flops, gains)))
    bench = tmp_path / "bang_bench.sv"
    bench.write_text(BANG_BENCH % {"preset": preset, "scale": scale, "kp": 8, "ki": 16, "kp_lock": 21,
                                   "ki_lock": 14, "vectors": tmp_path / "flops.txt"})
    image = tmp_path / "bench"
    print(f"replaying {len(flops)} bang-bang steps at scale {scale}", flush=True)
    built = subprocess.run([iverilog, "-g2012", "-o", str(image), str(bench), str(FILTER)], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=120)
    rows = [list(map(int, line.split()[2:])) for line in result.stdout.splitlines() if line.startswith("step ")]
    assert len(rows) == len(flops), result.stdout[-2000:]

    # Compare every edge
    loop_filter = loop.LoopFilter(preset, scale, 8, 16, 21, 14)
    for step, (bit, gain, row) in enumerate(zip(flops, gains, rows)):
        loop_filter.step(1 if bit else -1, lock_gains=bool(gain))
        assert row == [loop_filter.integrator, loop_filter.level, loop_filter.fine], f"step {step}"
    assert any(row[1] == 0 for row in rows) == clamps


# A gain off by two or of the wrong sign

def test_doubled_gain_fails_known_answers(monkeypatch):
    monkeypatch.setattr(linear, "DETECTOR_GAIN", 2 * linear.DETECTOR_GAIN)
    bw_hz = linear.register_figures(NOMINAL_K, 1.0, 6, 6).bw_hz
    print(f"detector gain doubled: {bw_hz / 1e6:.3f} MHz")
    assert abs(bw_hz / 1e6 - 0.971) > 0.1


def test_doubled_filter_gain_fails_limit_cycle():
    phase = sampled.run("tdc", lock_point(kp=12), 6000).phase_lsb[2000:]
    print(f"kp doubled: phase {phase.min():.4f} to {phase.max():.4f}")
    assert phase.max() - phase.min() != pytest.approx(5 * NOMINAL_K / 2, abs=1e-3)


def test_swapped_sign_loses_lock(monkeypatch):
    step = loop.LoopFilter.step
    monkeypatch.setattr(loop.LoopFilter, "step",
                        lambda self, e, valid=True, lock_gains=False: step(self, -e, valid, lock_gains))
    with pytest.raises(ModelError, match="lost lock|clamped|not in use"):
        sampled.jitter("tdc", lock_point(), ring_noise(), seed=1, refs=2**16)


def test_swapped_dco_sign_refused():
    with pytest.raises(ModelError):
        sampled.run("tdc", lock_point(gain_hz=-NOMINAL_GAIN_HZ), 10)
    with pytest.raises(ModelError):
        linear.loop_figures(-NOMINAL_GAIN_HZ, 64, 6, 6)


def test_doubled_cross_check_gain_disagrees(monkeypatch):
    monkeypatch.setattr(sampled, "lock_gains", lambda lock: (lock.kp_lock * lock.scale / 4096,
                                                             lock.ki_lock * lock.scale / 262144))
    result = sampled.jitter("tdc", lock_point(code=128.3, gain_hz=330e3, scale=62), ring_noise(), seed=1,
                            refs=2**17)
    print(f"cross-check with doubled gains: run {result.rms_s * 1e12:.2f} ps, "
          f"linearised {result.linear_s['total'] * 1e12:.2f} ps")
    assert result.rms_s != pytest.approx(result.linear_s["total"], rel=0.1)


# Supply and drift

def test_supply_ripple_through_loop():
    # 2 MHz of deviation at 1 MHz is 5 LSB of phase, so the TDC is linear and 1 - T sets the figure
    lock = lock_point()
    pp_s = sampled.supply_jitter_pp_s(lock, 100e6, 0.02, 1e6)
    system = linear.closed_loop(NOMINAL_K, 6 / 16, 6 / 1024)
    rejection = abs(1 - linear.frequency_response(system, [1e6])[0])
    expected = 2 * 2e6 / (2 * math.pi * 1e6) / (16 * REF_HZ) * rejection
    print(f"supply ripple: {pp_s * 1e12:.1f} ps peak to peak, {expected * 1e12:.1f} ps through 1 - T")
    assert pp_s == pytest.approx(expected, rel=0.03)


def test_drift_followed():
    held = sampled.drift_holds(lock_point(), 2000, 20000)
    expected = 2000e-6 * 16 * REF_HZ / NOMINAL_GAIN_HZ
    print(f"2000 ppm: code {held.code_min} to {held.code_max}, excursion {held.excursion_codes:.2f}")
    assert held.locked and not held.clamped and held.lost_at is None
    assert held.excursion_codes == pytest.approx(expected, abs=1.6)
    assert held.code_min <= 128.5 - expected + 1


def test_drift_beyond_range_clamps():
    held = sampled.drift_holds(lock_point(code=250.0), -10000, 20000)
    print(f"-1%: code {held.code_min} to {held.code_max}, clamped {held.clamped}, lost at {held.lost_at}")
    assert not held.locked and held.clamped and held.code_max == 255
    assert held.lost_at is not None


# Plot

def test_phase_noise_plot(tmp_path):
    noise = ring_noise()
    runs = [sampled.jitter(mode, lock_point(code=128.3, kp=kp, ki=ki), noise, seed=2, refs=2**16)
            for mode, kp, ki in (("tdc", 6, 6), ("bang_bang", 8, 16))]
    path = plots.phase_noise_plot(tmp_path / "phase_noise.png", runs, noise)
    size = path.stat().st_size
    print(f"plot of {size} bytes")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and size < 200_000
    with pytest.raises(ModelError):
        plots.phase_noise_plot(tmp_path / "empty.png", [])


# Inputs that cannot make a run

@pytest.mark.parametrize("changes", [
    {"gain_hz": 0.0},
    {"f_code0_hz": float("nan")},
    {"scale": 0},
    {"scale": 256},
    {"kp": 1.5},
    {"ki": -1},
    {"taps": (0.5, 0.4)},
    {"taps": (1.0, float("nan"))},
    {"f_code0_hz": 16 * REF_HZ + 1e6},
])
def test_bad_lock_point_raises(changes):
    lock = lock_point()
    for name, value in changes.items():
        setattr(lock, name, value)
    with pytest.raises(ModelError):
        sampled.run("tdc", lock, 10)


@pytest.mark.parametrize("step", [
    SimpleNamespace(times_s=[1e-9, 2e-9], response=[0.5]),
    SimpleNamespace(times_s=[2e-9, 1e-9, 3e-9], response=[0.2, 0.9, 1.0]),
    SimpleNamespace(times_s=[1e-9, 2e-9, 3e-9], response=[0.2, 0.5, 0.7]),
    SimpleNamespace(times_s=[1e-9, 2e-9, 3e-9], response=[0.2, float("nan"), 1.0]),
    SimpleNamespace(times_s=[1e-9, 2e-9, 3e-9]),
    "not a step",
])
def test_garbled_dac_step_raises(step):
    with pytest.raises(ModelError):
        linear.dac_taps(step, REF_HZ)


def test_bad_noise_raises():
    lock = lock_point()
    narrow = PhaseNoise(16 * REF_HZ, np.geomspace(20e3, 100e6, 50), {"white": np.full(50, 1e-12)})
    garbled = white_noise(1e-12)
    garbled.components["white"][7] = float("nan")
    for noise in (white_noise(0.0), narrow, garbled, PhaseNoise(320e6, grid(), {"white": np.full(401, 1e-12)}),
                  SimpleNamespace(f_hz=grid())):
        with pytest.raises(ModelError):
            sampled.jitter("tdc", lock, noise, seed=1, refs=2**16)


def test_bad_run_arguments_raise():
    lock = lock_point()
    with pytest.raises(ModelError):
        sampled.jitter("pll", lock, ring_noise(), seed=1, refs=2**16)
    with pytest.raises(ModelError):
        sampled.jitter("tdc", lock, ring_noise(), seed=1, refs=1000)
    with pytest.raises(ModelError):
        sampled.supply_jitter_pp_s(lock, 1e6, 0.02, 30e6)
    with pytest.raises(ModelError):
        sampled.drift_holds(lock, float("inf"), 1000)
    with pytest.raises(ModelError):
        linear.loop_figures(NOMINAL_GAIN_HZ, 64.0, 6, 6)


# DAC step bench, on a synthetic ring

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def ring_wave(f_low, f_high, tau_s, switch_s, stop_s, step_s=5e-12):
    """Triangle wave of a ring at f_low that moves towards f_high with a lag from switch_s"""
    times = np.arange(0.0, stop_s, step_s)
    after = np.clip(times - switch_s, 0.0, None)
    frequency = f_low + (f_high - f_low) * np.where(times > switch_s, 1 - np.exp(-after / tau_s), 0.0)
    phase = 0.25 + np.concatenate([[0.0], np.cumsum(frequency[:-1]) * step_s])
    return times, 1.8 * np.abs(2 * (phase % 1.0) - 1)


def bench_run(tmp_path, f_high):
    import dac_step
    from dco_point import rise_times

    # Mark the periods as the deck would, then step the ring
    times, values = ring_wave(635e6, 635e6, 1e-9, 1.0, 60e-9)
    rises = [time for time in rise_times(times, values, 0.9) if time > dac_step.SETTLE_NS * 1e-9]
    first, last = rises[0] + 1e-12, rises[dac_step.LOW_PERIODS] + 1e-12
    times, values = ring_wave(635e6, f_high, 6e-9, last, last + dac_step.AFTER_NS * 1e-9)
    waveform = tmp_path / "step.dat"
    np.savetxt(waveform, np.column_stack([times, values]), fmt="%.12e")
    log = (f"first = {first:e}\nlast = {last:e}\nrises_low = {dac_step.LOW_PERIODS}\n"
           f"switch = {last:e}\nstop_time = {times[-1]:e}\n")
    return dac_step, log, waveform


def test_dac_step_bench_reads_a_lagging_ring(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.syspath_prepend(str(BENCHES))
    dac_step, log, waveform = bench_run(tmp_path, 645e6)
    step = dac_step.step_from_log("step", log, waveform, 7, 112, 144, 1.0)
    taps = linear.dac_taps(step, REF_HZ)
    print(f"f_low {step.f_low_hz / 1e6:.4f}, f_high {step.f_high_hz / 1e6:.4f} MHz, tail {step.tail_s * 1e9:.2f} ns, "
          f"taps {np.round(taps, 4)}")
    assert step.f_low_hz == pytest.approx(635e6, rel=1e-5)
    assert step.gain_hz == pytest.approx(10e6 / 32, rel=0.005)
    assert step.tail_s == pytest.approx(6e-9, rel=0.05)
    assert taps[0] == pytest.approx(1 - 6e-9 * REF_HZ * (1 - math.exp(-1 / (6e-9 * REF_HZ))), abs=0.02)


def test_dac_step_bench_refuses_bad_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.syspath_prepend(str(BENCHES))
    from simulation import BenchError

    # A ring that moves against the code, and a log without the step's time
    dac_step, log, waveform = bench_run(tmp_path, 625e6)
    with pytest.raises(BenchError, match="against the code"):
        dac_step.step_from_log("step", log, waveform, 7, 112, 144, 1.0)
    garbled = "\n".join(line for line in log.splitlines() if not line.startswith("switch"))
    with pytest.raises(BenchError, match="switch"):
        dac_step.step_from_log("step", garbled, waveform, 7, 112, 144, 1.0)
    with pytest.raises(BenchError):
        dac_step.measure({}, tmp_path, 7, 112, 112)

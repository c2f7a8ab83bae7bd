# Ring noise model and measurement checks with known answers

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import ring_noise  # noqa: E402
from model import sampled  # noqa: E402
from model.errors import ModelError  # noqa: E402
from model.noise import Line, PhaseNoise, RingNoise, integrated_jitter_s, phase_noise  # noqa: E402
from simulation import BenchError  # noqa: E402

VDD = 1.8
F0 = 641.5e6
STEP_S = 1 / 640e6 / ring_noise.STEPS_PER_CYCLE
SHARPNESS = 6.0
GRID = np.logspace(3, 8, 26)


def agrees(measured, expected, rel):
    """The one comparison every known answer goes through, so a wrong result must fail it"""
    measured, expected = np.asarray(measured, dtype=float), np.asarray(expected, dtype=float)
    scale = np.max(np.abs(expected))
    return bool(np.all(np.abs(measured - expected) <= rel * scale))


def check_catches(measured, expected, rel):
    """Pass the right answer, and fail it doubled and with its sign swapped"""
    assert agrees(measured, expected, rel)
    assert not agrees(2 * np.asarray(measured), expected, rel)
    assert not agrees(-np.asarray(measured), expected, rel)


# Synthetic ring waveforms

def ring_waveform(cycles_at, stop_s):
    """Sixteen nodes switching as the ring does, node k rising k/16 of a cycle after ring0"""
    time = np.arange(0.0, stop_s, STEP_S)
    cycles = cycles_at(time)
    nodes = [VDD / 2 * (1 + np.tanh(SHARPNESS * np.sin(2 * np.pi * (cycles - node / ring_noise.NODES))))
             for node in range(ring_noise.NODES)]
    return time, nodes


def kicked_cycles(kick_times, shifts):
    """Ring phase in cycles with each kick delaying every later edge by its shift"""
    def cycles_at(time):
        delay = np.zeros_like(time)
        for kick, shift in zip(kick_times, shifts):
            delay += shift * (time > kick)
        return F0 * (time - delay)
    return cycles_at


def known_isf(phase):
    return 700 * np.sin(2 * np.pi * phase) + 250 * np.cos(4 * np.pi * phase) - 40


# Jitter integral

def test_jitter_of_known_spectrum():
    level = 1e-3
    expected = math.sqrt(level * (1 / 10e3 - 1 / 20e6)) / (2 * math.pi * F0)
    measured = integrated_jitter_s(GRID, level / GRID ** 2, F0)
    print(f"jitter of {level:g}/f^2 from 10 kHz to 20 MHz: {measured * 1e12:.4f} ps, expected {expected * 1e12:.4f} ps")
    assert agrees(measured, expected, 1e-9)
    assert not agrees(integrated_jitter_s(GRID, 2 * level / GRID ** 2, F0), expected, 1e-3)


def test_jitter_of_flat_spectrum():
    level = 1e-14
    expected = math.sqrt(level * (20e6 - 10e3)) / (2 * math.pi * F0)
    measured = integrated_jitter_s(GRID, np.full(len(GRID), level), F0)
    print(f"jitter of a flat {level:g} rad^2/Hz: {measured * 1e15:.3f} fs")
    assert agrees(measured, expected, 1e-9)


# Edge fits on synthetic waveforms

def test_phase_modulation_read_back():
    amplitude, modulation = 2e-12, 97e6
    print(f"sinusoidal time modulation of {amplitude * 1e12:g} ps at {modulation / 1e6:g} MHz")
    time, nodes = ring_waveform(lambda t: F0 * (t - amplitude * np.sin(2 * np.pi * modulation * t)), 40e-9)
    edges = ring_noise.ring_edges(time, nodes, VDD / 2, 1e-9)
    extra = [("sin", lambda at: np.sin(2 * np.pi * modulation * np.asarray(at))),
             ("cos", lambda at: np.cos(2 * np.pi * modulation * np.asarray(at)))]
    values, residual, _ = ring_noise.fit_edges(edges, np.ones(len(edges.times_s), dtype=bool), extra)
    measured = -values["sin"] / values["f0"]
    print(f"read back {measured * 1e12:.4f} ps, cos part {values['cos'] / values['f0'] * 1e15:.2f} fs, "
          f"residual {np.sqrt(np.mean(residual ** 2)) * 1e15:.2f} fs rms over {len(edges.times_s)} edges")
    check_catches(measured, amplitude, 0.01)
    assert abs(values["cos"] / values["f0"]) < 0.01 * amplitude


def test_isf_of_known_case():
    plan = ring_noise.kick_plan()
    period = 1 / F0
    kick_times = plan.times_s

    # Take each shift from the known ISF at the kick's true phase, earlier shifts included
    shifts, phases = [], []
    for kick in kick_times:
        phase = (F0 * (kick - sum(shifts))) % 1.0
        phases.append(phase)
        shifts.append(known_isf(phase) * plan.charge_c)
    print(f"{len(shifts)} kicks of {plan.charge_c * 1e15:g} fC, shifts up to {max(map(abs, shifts)) * 1e12:.2f} ps")
    time, nodes = ring_waveform(kicked_cycles(kick_times, shifts), plan.first_step_s)
    edges = ring_noise.ring_edges(time, nodes, VDD / 2, ring_noise.FIRST_EDGE_NS * 1e-9)
    fit = ring_noise.fit_kicks(edges, kick_times, ring_noise.RECOVERY_PERIODS * period)
    isf = fit.shifts_s / plan.charge_c
    print(f"ISF read back within {np.max(np.abs(isf - known_isf(np.array(phases)))):.2f} s/C, "
          f"phases within {np.max(np.abs(fit.phases - phases)):.1e} of a cycle")
    check_catches(isf, known_isf(np.array(phases)), 0.005)
    assert agrees(fit.phases, phases, 1e-4)
    assert fit.slot_spread_s < 1e-14


def test_bias_sensitivities_known_case():
    k_p, k_n, start, tau = -360e6, 290e6, 5e-9, 3e-9
    time = np.arange(0.0, 22e-9, STEP_S)
    bias_p = 0.40 + 0.02 * (1 - np.exp(-np.clip(time - start, 0, None) / tau)) * (time > start)
    bias_n = 0.94 + 0.02 * (1 - np.exp(-np.clip(time - 2 * start, 0, None) / tau)) * (time > 2 * start)
    frequency = F0 + k_p * (bias_p - 0.40) + k_n * (bias_n - 0.94)
    cycles = ring_noise.integral(time, frequency)
    _, nodes = ring_waveform(lambda t: np.interp(t, time, cycles), time[-1] + STEP_S / 2)
    edges = ring_noise.ring_edges(time, nodes, VDD / 2, 2e-9)
    measured, scatter = ring_noise.fit_bias_steps(edges, time, {"bias_p": bias_p, "bias_n": bias_n}, 3e-9,
                                                  ("bias_p", "bias_n"))
    print(f"K_p {measured['bias_p'] / 1e6:.2f} MHz/V, K_n {measured['bias_n'] / 1e6:.2f} MHz/V, "
          f"scatter {scatter / 1e3:.2f} kHz")
    check_catches([measured["bias_p"], measured["bias_n"]], [k_p, k_n], 0.01)


def test_frozen_state_phase():
    time, nodes = ring_waveform(lambda t: F0 * t, 10e-9)
    edges = ring_noise.ring_edges(time, nodes, VDD / 2, 1e-9)
    states, phases = ring_noise.frozen_states(time, nodes, edges, 5.3e-9, 2)
    expected = (F0 * (5.3e-9 + np.arange(2) / (ring_noise.NODES * 2 * F0))) % 1.0
    print(f"frozen state phases {phases}, expected {expected}")
    assert agrees(phases, expected, 1e-3)
    assert len(states[0]) == ring_noise.NODES


# Phase noise from known inputs

def flat_ring(isf_level=400.0, white=3e-23, flicker=1e-18, samples=64):
    phase = np.arange(samples) / samples
    f_hz = GRID.copy()
    return RingNoise(
        f0_hz=F0, nodes=16, isf_phase=phase, isf_s_per_c=np.full(samples, isf_level),
        noise_phase=phase, f_hz=f_hz,
        white_a2_hz=np.full((samples, len(f_hz)), white),
        flicker_a2_hz={"pfet": np.tile(flicker * 1e3 / f_hz, (samples, 1))},
        lines={"bias_lines": Line(f_hz, {"bias_p": -360e6, "bias_n": 290e6},
                                  {("bias_p", "bias_p"): 4e-15 + 1e-12 / f_hz,
                                   ("bias_n", "bias_n"): 9e-15 + 2e-12 / f_hz,
                                   ("bias_p", "bias_n"): np.full(len(f_hz), -3e-15)},
                                  {("bias_p", "bias_p"): 1e-12 / f_hz, ("bias_n", "bias_n"): 2e-12 / f_hz,
                                   ("bias_p", "bias_n"): np.zeros(len(f_hz))})})


def test_phase_noise_known_answer():
    ring = flat_ring()
    noise = phase_noise(ring)
    f_hz = ring.f_hz
    to_phase = F0 ** 2 / f_hz ** 2
    expected = {
        "ring_white": to_phase * 16 * 400.0 ** 2 * 3e-23,
        "ring_flicker": to_phase * 16 * 400.0 ** 2 * 1e-18 * 1e3 / f_hz,
        "bias_lines_white": (360e6 ** 2 * 4e-15 + 290e6 ** 2 * 9e-15 + 2 * 360e6 * 290e6 * 3e-15) / f_hz ** 2,
        "bias_lines_flicker": (360e6 ** 2 * 1e-12 + 290e6 ** 2 * 2e-12) / f_hz ** 3,
    }
    assert set(noise.components) == set(expected)
    for name, values in expected.items():
        print(f"{name}: {10 * np.log10(noise.components[name][15]):.2f} dB rad^2/Hz at 1 MHz")
        check_catches(noise.components[name], values, 1e-6)
    assert agrees(noise.total(), sum(expected.values()), 1e-6)


def test_swapped_line_sign_changes_the_answer():
    ring = flat_ring()
    right = phase_noise(ring).components["bias_lines_white"]
    line = ring.lines["bias_lines"]
    line.sensitivity_hz_per_v["bias_n"] *= -1
    wrong = phase_noise(ring).components["bias_lines_white"]
    print(f"bias lines with K_n swapped: {10 * np.log10(wrong[15] / right[15]):+.2f} dB")
    assert not agrees(wrong, right, 0.01)


def test_flicker_of_separate_populations():
    # ISF h0 sin, pull-up envelope s0 (1 + sin) / 2, pull-down s0 (1 - sin) / 2:
    # each population's dc is ±h0 s0 / 4, so they add in power to h0² s0² / 8,
    # where one pooled source would cancel to nothing.
    samples, h0, s0 = 512, 500.0, 1e-9
    phase = np.arange(samples) / samples
    wave = np.sin(2 * np.pi * phase)
    ring = flat_ring(samples=samples)
    ring.isf_s_per_c = h0 * wave
    ring.flicker_a2_hz = {"pfet": np.outer((s0 * (1 + wave) / 2) ** 2, 1e3 / GRID),
                          "nfet": np.outer((s0 * (1 - wave) / 2) ** 2, 1e3 / GRID)}
    noise = phase_noise(ring)
    expected = F0 ** 2 / GRID ** 2 * 16 * h0 ** 2 * s0 ** 2 / 8 * 1e3 / GRID
    print(f"flicker of two populations: {noise.components['ring_flicker'][0]:.4e} against {expected[0]:.4e}")
    check_catches(noise.components["ring_flicker"], expected, 1e-3)
    assert agrees(noise.components["ring_white"], F0 ** 2 / GRID ** 2 * 16 * h0 ** 2 / 2 * 3e-23, 1e-3)


def test_phase_noise_helpers():
    noise = PhaseNoise(F0, GRID, {"a_white": 1e-2 / GRID ** 2, "a_flicker": 1e3 / GRID ** 3})
    print(f"corner {noise.corner_hz():.1f} Hz, expected 100 kHz")
    assert agrees(noise.corner_hz(), 1e5, 1e-6)
    assert agrees(noise.at(3e5)["a_white"], 1e-2 / 3e5 ** 2, 1e-9)
    with pytest.raises(ModelError):
        noise.at(200e6)


# Missing and garbled inputs

def write_raw(path, names, values, points=None, flags="real"):
    points = len(values) if points is None else points
    text = [f"Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    text += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(text) + "\nBinary:\n").encode() + np.asarray(values, dtype="<f8").tobytes())


def noise_vectors():
    names = ["frequency", "onoise.m.xring.xstage7.xm5.msky130_fd_pr__pfet_01v8",
             "onoise.m.xring.xstage7.xm5.msky130_fd_pr__pfet_01v8.1overf",
             "onoise.m.xring.xstage7.xm5.msky130_fd_pr__pfet_01v8.id", "onoise_spectrum"]
    frequency = np.array([1e3, 1e6, 1e8])
    flicker = np.array([3e-10, 1e-11, 1e-12])
    thermal = np.full(3, 4e-12)
    total = np.sqrt(flicker ** 2 + thermal ** 2)
    return names, np.column_stack([frequency, total, flicker, thermal, total])


def test_raw_reader_round_trip(tmp_path):
    names, values = noise_vectors()
    write_raw(tmp_path / "good.raw", names, values)
    frequency, vectors = ring_noise.read_raw(tmp_path / "good.raw")
    white, flicker, shares = ring_noise.node_noise("good.raw", vectors)
    print(f"white {white[-1]:.3e} A^2/Hz, pfet flicker at 1 kHz {flicker['pfet'][0]:.3e} A^2/Hz")
    assert agrees(white, values[:, 3] ** 2 / ring_noise.HOLD_OHM ** 2, 1e-9)
    assert agrees(flicker["pfet"], values[:, 2] ** 2 / ring_noise.HOLD_OHM ** 2, 1e-9)
    assert shares["ring"] == pytest.approx(1.0)


def test_missing_noise_output(tmp_path):
    with pytest.raises(BenchError, match="no noise output"):
        ring_noise.read_raw(tmp_path / "absent.raw")


def test_truncated_raw(tmp_path):
    names, values = noise_vectors()
    write_raw(tmp_path / "short.raw", names, values, points=4)
    with pytest.raises(BenchError, match="bytes for"):
        ring_noise.read_raw(tmp_path / "short.raw")


def test_garbled_raw_header(tmp_path):
    (tmp_path / "garbled.raw").write_bytes(b"Title: x\nVariables:\n\t0\tfrequency\n\tnot a line\nBinary:\n")
    with pytest.raises(BenchError, match="garbled"):
        ring_noise.read_raw(tmp_path / "garbled.raw")


def test_noise_output_missing_column(tmp_path):
    names, values = noise_vectors()
    write_raw(tmp_path / "no_total.raw", names[:-1], values[:, :-1])
    _, vectors = ring_noise.read_raw(tmp_path / "no_total.raw")
    with pytest.raises(BenchError, match="no onoise_spectrum"):
        ring_noise.node_noise("no_total.raw", vectors)
    vectors = dict(zip(names[1:], values[:, 1:].T))
    del vectors[names[1]]
    with pytest.raises(BenchError, match="without its total"):
        ring_noise.device_noise("no_device.raw", vectors)


def test_contributions_that_miss_the_total():
    names, values = noise_vectors()
    vectors = dict(zip(names[1:], values[:, 1:].T))
    vectors["onoise_spectrum"] = 2 * vectors["onoise_spectrum"]
    with pytest.raises(BenchError, match="add to"):
        ring_noise.device_noise("short.raw", vectors)


def test_empty_waveform():
    with pytest.raises(BenchError):
        ring_noise.ring_edges(np.array([]), [np.array([])] * ring_noise.NODES, VDD / 2)
    time = np.arange(0, 10e-9, STEP_S)
    with pytest.raises(BenchError):
        ring_noise.ring_edges(time, [np.full(len(time), VDD / 2)] * ring_noise.NODES, VDD / 2)


def test_missing_kick_waveform(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        ring_noise.analyse_kicks({"SIGNOFF_VDD": "1.8"}, tmp_path / "absent.dat", ring_noise.kick_plan())


def test_malformed_ring_noise():
    ring = flat_ring()
    ring.white_a2_hz = ring.white_a2_hz[:, :-1]
    with pytest.raises(ModelError):
        phase_noise(ring)
    ring = flat_ring()
    ring.f_hz = ring.f_hz[5:]
    ring.white_a2_hz = ring.white_a2_hz[:, 5:]
    with pytest.raises(ModelError, match="1 kHz to 100 MHz"):
        phase_noise(ring)
    with pytest.raises(ModelError):
        integrated_jitter_s(GRID[10:], np.ones(len(GRID) - 10), F0)


# Every supply and bias line into the ring

LINE_K = {"bias_p": -436e6, "bias_n": 342e6, "bias_pf": -210e6, "bias_nf": 160e6, "vring": 550e6}


def test_five_line_sensitivities_known_case():
    # Steps as the kick run makes them, the vring step carrying bias_p and bias_pf with it through their diodes
    start, tau = 5e-9, 1e-9
    time = np.arange(0.0, 30e-9, STEP_S)

    def step(index):
        at = (index + 1) * start
        return 0.02 * (1 - np.exp(-np.clip(time - at, 0, None) / tau)) * (time > at)

    levels = {"bias_p": 0.40 + step(0) + 0.9 * step(4), "bias_n": 0.94 + step(1),
              "bias_pf": 0.38 + step(2) + 0.8 * step(4), "bias_nf": 0.90 + step(3), "vring": 1.49 + step(4)}
    frequency = F0 + sum(LINE_K[line] * (values - values[0]) for line, values in levels.items())
    cycles = ring_noise.integral(time, frequency)
    _, nodes = ring_waveform(lambda t: np.interp(t, time, cycles), time[-1] + STEP_S / 2)
    edges = ring_noise.ring_edges(time, nodes, VDD / 2, 2e-9)
    measured, scatter = ring_noise.fit_bias_steps(edges, time, levels, 3e-9)
    print("read back " + ", ".join(f"{line} {value / 1e6:.2f} MHz/V" for line, value in measured.items())
          + f", scatter {scatter / 1e3:.2f} kHz")
    assert list(measured) == list(ring_noise.LINES)
    check_catches([measured[line] for line in LINE_K], list(LINE_K.values()), 0.01)


def test_missing_line_fails():
    time = np.arange(0.0, 10e-9, STEP_S)
    edges = ring_noise.ring_edges(*ring_waveform(lambda t: F0 * t, 10e-9), VDD / 2, 1e-9)
    levels = {line: np.full(len(time), 0.5) for line in ring_noise.LINES if line != "vring"}
    with pytest.raises(BenchError, match="no waveform of vring"):
        ring_noise.fit_bias_steps(edges, time, levels, 3e-9)
    with pytest.raises(BenchError, match="no sensitivity to bias_nf"):
        ring_noise.line_source({line: 1e8 for line in ring_noise.LINES if line != "bias_nf"})


def test_combined_line_is_the_sum():
    volts = {"bias_p": 0.41, "bias_n": 0.95, "bias_pf": 0.37, "bias_nf": 0.88, "vring": 1.49}
    source = ring_noise.line_source(LINE_K)
    name, plus, minus, value = source.split(" ", 3)
    assert (name, plus, minus) == ("bline_frequency", "line_frequency", "0")
    expression = value.removeprefix("v={").removesuffix("}")
    for line, level in volts.items():
        expression = expression.replace(f"v({line})", repr(level))
    measured = eval(expression, {"__builtins__": {}})
    expected = sum(LINE_K[line] * volts[line] for line in volts)
    print(f"combined line {measured / 1e6:.3f} MHz, expected {expected / 1e6:.3f} MHz")
    check_catches(measured, expected, 1e-6)


def line_vectors(missing=None):
    """Device contributions to the combined line, one device in each block, the ring and a bench driver"""
    f_hz = np.array([1e3, 1e6, 1e8])
    devices = {"xbandgap": (2e3, 0.0), "xregulator": (3e3, 5e3), "xbias": (1e3, 8e3), "xfixed": (4e3, 2e3),
               "xdac": (6e3, 6e3), "xring": (1e2, 1e2), "xband0_driver": (1e1, 0.0)}
    vectors = {}
    for block, (white, flicker) in devices.items():
        if block == missing:
            continue
        device = f"onoise_m.{block}.xm1.msky130_fd_pr__nfet_01v8"
        flicker_density = flicker * np.sqrt(1e6 / f_hz)
        vectors[f"{device}_1overf"] = flicker_density
        vectors[device] = np.sqrt(white ** 2 + flicker_density ** 2)
    vectors["onoise_spectrum"] = np.sqrt(sum(values ** 2 for name, values in vectors.items()
                                             if not name.endswith("1overf")))
    return f_hz, vectors


def test_block_noise_known_answer():
    f_hz, vectors = line_vectors()
    blocks, shares = ring_noise.block_noise("line_frequency", vectors)
    print("at 1 MHz: " + ", ".join(f"{block} {np.sqrt(power[1]) / 1e3:.2f} kHz/rtHz"
                                   for block, (power, _) in blocks.items()))
    check_catches(blocks["xdac"][0], 6e3 ** 2 + 6e3 ** 2 * 1e6 / f_hz, 1e-9)
    check_catches(blocks["xbias"][1], 8e3 ** 2 * 1e6 / f_hz, 1e-9)
    assert agrees(blocks["xbandgap"][1], np.zeros(3), 1e-9)
    # At 1 MHz the blocks give 195e6 Hz²/Hz, the ring 2e4 and the bench driver 1e2
    assert shares["ring"][1] == pytest.approx(2e4 / (195e6 + 2e4 + 1e2), rel=1e-9)
    assert shares["bench"][1] == pytest.approx(1e2 / (195e6 + 2e4 + 1e2), rel=1e-9)
    assert sum(shares.values()) == pytest.approx(np.ones(3))
    with pytest.raises(BenchError, match="no noise from xfixed"):
        ring_noise.block_noise("line_frequency", line_vectors(missing="xfixed")[1])


def test_block_lines_and_their_shares():
    ring = flat_ring()
    f_hz = ring.f_hz
    blocks = {"xbandgap": (np.full(len(f_hz), 4e6), np.zeros(len(f_hz))),
              "xregulator": (np.full(len(f_hz), 1e6) + 3e12 / f_hz, 3e12 / f_hz),
              "xbias": (np.full(len(f_hz), 1e6), np.zeros(len(f_hz))),
              "xfixed": (np.full(len(f_hz), 2e6), np.zeros(len(f_hz))),
              "xdac": (np.full(len(f_hz), 1e6) + 1e12 / f_hz, 1e12 / f_hz)}
    ring.lines = ring_noise.block_lines(f_hz, blocks)
    noise = phase_noise(ring)
    check_catches(noise.components["fine_dac_flicker"], 1e12 / f_hz ** 3, 1e-6)
    check_catches(noise.components["bandgap_white"], 4e6 / f_hz ** 2, 1e-6)
    assert "bandgap_flicker" not in noise.components

    # At 1 MHz the lines carry 4, 4, 1, 2 and 2 MHz²/Hz, 13 in all
    shares = noise.line_shares(1e6)
    expected = {"bandgap": 4 / 13, "ring_regulator": 4 / 13, "bias_gen": 1 / 13, "ring_bias": 2 / 13,
                "fine_dac": 2 / 13}
    print("shares at 1 MHz: " + ", ".join(f"{name} {share:.4f}" for name, share in shares.items()))
    assert sum(shares.values()) == pytest.approx(1.0, abs=1e-12)
    check_catches([shares[name] for name in expected], list(expected.values()), 1e-6)
    sources = noise.sources()
    assert set(sources) == {"ring_white", "ring_flicker", *expected}
    assert agrees(sources["fine_dac"], noise.components["fine_dac_white"] + noise.components["fine_dac_flicker"],
                  1e-12)
    with pytest.raises(ModelError, match="any line"):
        PhaseNoise(F0, GRID, {"a_white": 1e-2 / GRID ** 2}).line_shares(1e6)


def test_jitter_shares_add_to_one():
    for figures in ({"ring_white": 3e-12, "fine_dac": 4e-12}, {"fine_dac": 4e-12, "ring_white": 3e-12}):
        shares = sampled.jitter_shares(figures)
        print("shares " + ", ".join(f"{name} {share:.3f}" for name, share in shares.items()))
        assert sum(shares.values()) == pytest.approx(1.0, abs=1e-12)
        check_catches([shares["ring_white"], shares["fine_dac"]], [0.36, 0.64], 1e-9)
    with pytest.raises(ModelError):
        sampled.jitter_shares({"ring_white": 0.0})


def test_isf_with_the_lines_settling():
    # The lines' frequency deviation settles from the ring's start through the kicks, as in the kick run
    plan = ring_noise.kick_plan()
    time = np.arange(0.0, plan.first_step_s, STEP_S)
    deviation = 3e6 * np.exp(-time / 12e-9)
    drift = ring_noise.integral(time, deviation)
    shifts, phases = [], []
    for kick in plan.times_s:
        phase = (F0 * (kick - sum(shifts)) + np.interp(kick, time, drift)) % 1.0
        phases.append(phase)
        shifts.append(known_isf(phase) * plan.charge_c)
    kicked = kicked_cycles(plan.times_s, shifts)
    _, nodes = ring_waveform(lambda t: kicked(t) + np.interp(t, time, drift), time[-1] + STEP_S / 2)
    edges = ring_noise.ring_edges(time, nodes, VDD / 2, ring_noise.FIRST_EDGE_NS * 1e-9)
    expected = known_isf(np.array(phases))
    fit = ring_noise.fit_kicks(edges, plan.times_s, ring_noise.RECOVERY_PERIODS / F0, time, [("lines", deviation)])
    isf = fit.shifts_s / plan.charge_c
    blind = ring_noise.fit_kicks(edges, plan.times_s, ring_noise.RECOVERY_PERIODS / F0).shifts_s / plan.charge_c
    print(f"ISF read back within {np.max(np.abs(isf - expected)):.2f} s/C with the lines settling, "
          f"{np.max(np.abs(blind - expected)):.2f} s/C without their column")
    check_catches(isf, expected, 0.01)
    assert not agrees(blind, expected, 0.01)

"""DCO tuning points and the fit of the DCO near 640 MHz"""
import math

from simulation import (BenchError, bus, digital_driver, figures, half_supply, header, progress,
                        run_parallel, REF_HZ)

SEARCH_STOP_NS = 36
TRAN_STEP = "25p"
PHASE_LOAD = "56f"


# DCO tuning at the corner: ring, bank, DAC, bias and loaded buffers, as in pll_core
def dco_deck(env, band, code, stop_ns=24):
    lines = [f"DCO tuning point band {band} code {code}", header(env, ["fine_dac", "dco_ring"]),
             "xbias vdda vssa bias_enable nbias bias_gen",
             f"xdac vdda vssa nbias {bus('fine', 8)} bias_p bias_n fine_dac",
             f"xring vdda vssa bias_p bias_n {bus('band', 4)} ring_start {bus('ring', 16)} dco_ring"]
    lines += [f"xbuffer{k} vddd vssd ring{k} phase{k} tap{k} phase_buffer" for k in range(16)]
    lines += [f"cphase{k} phase{k} vssd {PHASE_LOAD}" for k in range(16)]
    lines += [f"ctap{k} tap{k} vssd 20f" for k in range(16)]
    lines += ["vbias_enable_in bias_enable_in 0 0",
              "xbias_enable bias_enable_in vssd vssd vddd vddd bias_enable sky130_fd_sc_hd__inv_2",
              "vring_start_in ring_start_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)",
              "xring_start ring_start_in vssd vssd vddd vddd ring_start sky130_fd_sc_hd__inv_2"]
    for bit in range(4):
        lines.append(digital_driver(f"band{bit}", band >> bit & 1))
    for bit in range(8):
        lines.append(digital_driver(f"fine{bit}", code >> bit & 1))
    lines += [".save v(phase0)", f".tran {TRAN_STEP} {stop_ns}n",
              ".control", "set num_threads=1", "run",
              f"meas tran t_first when v(phase0)={half_supply()} rise=4",
              f"meas tran t_last when v(phase0)={half_supply()} rise=12",
              "let f_hz = 8/(t_last - t_first)",
              "print f_hz", ".endc", ".end"]
    return "\n".join(lines)


def dco_points(env, run_dir, points, stop_ns=24):
    """Frequency at each (band, code), and the CPU seconds spent"""
    decks = {f"dco_b{band}_c{code}": dco_deck(env, band, code, stop_ns) for band, code in points}
    results = run_parallel(run_dir, decks)
    frequencies = {}
    cpu = 0.0
    for (band, code), name in zip(points, decks):
        log, seconds = results[name]
        value = figures(log).get("f_hz")
        if value is None or not math.isfinite(value) or value <= 0:
            raise BenchError(f"{name}: no frequency measured")
        progress(f"band {band} code {code}: {value / 1e6:.2f} MHz")
        frequencies[(band, code)] = value
        cpu += seconds
    return frequencies, cpu


def fit_dco(env, run_dir):
    target = 16 * REF_HZ

    # Find the band whose middle code lies nearest the target
    # A slow band at ss_hot needs the longer run to show twelve periods
    measured, cpu = dco_points(env, run_dir, [(band, 128) for band in (6, 7, 8)], stop_ns=SEARCH_STOP_NS)
    while True:
        bands = sorted(band for band, _ in measured)
        slowest, fastest = bands[-1], bands[0]
        if measured[(slowest, 128)] > target and slowest < 15:
            more, seconds = dco_points(env, run_dir, [(slowest + 1, 128), (slowest + 2, 128)][:15 - slowest],
                                       stop_ns=SEARCH_STOP_NS)
        elif measured[(fastest, 128)] < target and fastest > 0:
            more, seconds = dco_points(env, run_dir, [(fastest - 1, 128), (fastest - 2, 128)][:fastest],
                                       stop_ns=SEARCH_STOP_NS)
        else:
            break
        measured.update(more)
        cpu += seconds
    band = min(measured, key=lambda point: abs(measured[point] - target))[0]

    # Fit the gain near the lock code, from a span of 15% of f
    guess = round(128 + (target - measured[(band, 128)]) / (0.15 * target / 255))
    codes = [max(0, min(223, guess - 16)), max(32, min(255, guess + 16))]
    local, seconds = dco_points(env, run_dir, [(band, code) for code in codes])
    cpu += seconds
    (code_a, f_a), (code_b, f_b) = [(code, local[(band, code)]) for code in codes]
    gain = (f_b - f_a) / (code_b - code_a)
    if gain <= 0:
        raise BenchError(f"DCO gain is not positive in band {band}: {local}")
    f_code0 = f_a - gain * code_a
    lock_code = round((target - f_code0) / gain)
    if not 0 <= lock_code <= 255:
        raise BenchError(f"band {band} cannot reach {target / 1e6:.0f} MHz: {local}")
    return {"band": band, "gain_hz": gain, "f_code0_hz": f_code0, "lock_code": lock_code, "cpu_s": cpu}

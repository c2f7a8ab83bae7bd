"""DCO tuning points and the fit of the DCO near 640 MHz"""
import math
import os

from simulation import (BenchError, bus, digital_driver, figures, half_supply, header, progress,
                        parked_ring, ring_start_source, run_parallel, supply_nodesets, REF_HZ)

TRAN_STEP = "25p"
PHASE_LOAD = "56f"
TAP_LOAD = "20f"
RING_START = ring_start_source(1.1)
BANDS = range(16)
MIDDLE_CODE = 128
MEASURED_PERIODS = 4

# The ring's start kicks bias_p, bias_n and the bank's plates, and band 0 at code 0
# takes about 30 ns to come within 0.05% of its settled frequency. The held ring draws
# more than the running one, so vring also overshoots at the start, by 37 mV at ss_hot,
# and 30 ns later the ring still runs 0.15% fast (note "Ring on vring: the start's
# overshoot"). A band switch in the running ring disturbs the plates less, and a switch
# of one bit settles with a time constant of about 6 ns. Ranking bands needs far less.
SETTLE_NS = 30
SWITCH_SETTLE_NS = 6
RANKING_SETTLE_NS = 10
GRAY_ORDER = [band ^ band >> 1 for band in range(16)]

# A run ends at its last measured rise, so this only bounds a dead or very slow ring
SLOWEST_HZ = 200e6


def run_limit_ns(settle_ns, band_count):
    band_ns = SWITCH_SETTLE_NS + (MEASURED_PERIODS + 2) * 1e9 / SLOWEST_HZ
    return settle_ns + band_count * band_ns


def band_levels(band):
    """Input source levels of the band drivers, which invert"""
    vdd = float(os.environ["SIGNOFF_VDD"])
    return {bit: 0.0 if band >> bit & 1 else vdd for bit in range(4)}


def rise_loop(count, end):
    """Control lines that run on until phase0 has risen count more times"""
    threshold = half_supply()
    finished = [f"  if time[length(time) - 1] > {end}", "    break", "  end"]
    return ["let rises = 0", f"while rises < {count}", *finished,
            "  delete all", f"  stop when v(phase0) < {threshold}", "  resume", *finished,
            "  delete all", f"  stop when v(phase0) > {threshold}", "  resume", *finished,
            "  let rises = rises + 1", "end"]


def sweep_control(name, bands, settle_ns):
    """Run each band for a settling time and then its measured rises of phase0

    ngspice starts a new run when resume is given after the run has reached
    its stop time, so every resume is guarded by the time already simulated.
    A condition on phase0 that holds at the operating point interrupts it and
    makes resume solve it again, so the first pause is set by time. The deck
    records the time just after its first and last measured rise, so that the
    waveform's crossings are matched to the rises that the deck counted.
    """
    end = f"{run_limit_ns(settle_ns, len(bands)) * 0.999:.3f}e-9"
    lines = [".control", "set num_threads=1", "set wr_singlescale",
             f"stop when time > {settle_ns}n", "run", "let switch0 = 0"]
    levels = band_levels(bands[0])
    for index, band in enumerate(bands):

        # Switch the band drivers that change, and wait for the bank to settle
        if index:
            new_levels = band_levels(band)
            lines += [f"alter vband{bit}_in dc={level}" for bit, level in new_levels.items() if level != levels[bit]]
            levels = new_levels
            lines += [f"let switch{index} = time[length(time) - 1]",
                      f"let wait_until = switch{index} + {SWITCH_SETTLE_NS}e-9",
                      "delete all", "stop when time > $&wait_until",
                      f"if time[length(time) - 1] < {end}", "  resume", "end"]

        # Count the measured rises
        lines += [*rise_loop(1, end), f"let first{index} = time[length(time) - 1]",
                  *rise_loop(MEASURED_PERIODS, end), f"let last{index} = time[length(time) - 1]",
                  f"let rises{index} = rises"]
    lines += [f"print switch{index} first{index} last{index} rises{index}" for index in range(len(bands))]
    lines += [f"wrdata {name}.dat v(phase0)", ".endc"]
    return lines


RING_BLOCKS = ["ring_bias", "fine_dac", "dco_ring"]


# Bandgap, regulator, bias generator and the ring's fixed-current mirror, as in pll_core
def ring_supply(regulator_output="vring", fixed_outputs="bias_pf bias_nf"):
    return ["xbandgap vdda vssa bias_enable vref bandgap",
            f"xregulator vdda vssa bias_enable vref {regulator_output} ring_regulator",
            "xbias vdda vssa bias_enable nbias nref bias_gen",
            f"xfixed vdda vssa vring bias_enable nref {fixed_outputs} ring_bias"]


RING_SUPPLY = ring_supply()


# Ring, bank, DAC, bias and loaded buffers, as in pll_core, with the band and fine drivers
# A bench that senses vring or the fixed lines renames the regulator's or the mirror's outputs and
# joins them to vring, bias_pf and bias_nf through its own sources in sense.
def dco_lines(band, code, dac_outputs="bias_p bias_n", sense=(), ring_start=RING_START,
              regulator_output="vring", fixed_outputs="bias_pf bias_nf"):
    lines = [*ring_supply(regulator_output, fixed_outputs),
             f"xdac vdda vssa vring nbias {bus('fine', 8)} {dac_outputs} fine_dac", *sense,
             f"xring vring vssa bias_p bias_n bias_pf bias_nf {bus('band', 4)} ring_start {bus('ring', 16)} dco_ring"]
    lines += [f"xbuffer{k} vddd vssd ring{k} phase{k} tap{k} phase_buffer" for k in range(16)]
    lines += [f"cphase{k} phase{k} vssd {PHASE_LOAD}" for k in range(16)]
    lines += [f"ctap{k} tap{k} vssd {TAP_LOAD}" for k in range(16)]
    lines += ["vbias_enable_in bias_enable_in 0 0",
              "xbias_enable bias_enable_in vssd vssd vddd vddd bias_enable sky130_fd_sc_hd__inv_2",
              ring_start,
              "xring_start ring_start_in vssd vssd vddd vddd ring_start sky130_fd_sc_hd__inv_2"]
    lines += [digital_driver(f"band{bit}", band >> bit & 1) for bit in range(4)]
    lines += [digital_driver(f"fine{bit}", code >> bit & 1) for bit in range(8)]
    lines.append(nodesets())
    if "pwl(0 {vdd}" in ring_start:
        lines.append(parked_ring())
    return lines


def nodesets():
    return supply_nodesets()


# DCO tuning at the corner
def sweep_deck(env, name, code, bands, settle_ns=SETTLE_NS):
    lines = [f"DCO tuning, code {code}, bands {' '.join(str(band) for band in bands)}",
             header(env, RING_BLOCKS), *dco_lines(bands[0], code)]
    lines += [".save v(phase0)", f".tran {TRAN_STEP} {run_limit_ns(settle_ns, len(bands)):.0f}n"]
    lines += sweep_control(name, bands, settle_ns)
    lines.append(".end")
    return "\n".join(lines)


def read_waveform(path):
    """Time and value columns of a wrdata file"""
    times, values = [], []
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no waveform: {error}")
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            time, value = (float(field) for field in fields)
        except ValueError:
            raise BenchError(f"{path.name} line {number} is not a time and a value: {line!r}")
        times.append(time)
        values.append(value)
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path.name}: time does not run forward")
    return times, values


def rise_times(times, values, threshold):
    """Rising crossings of the threshold, linear between time points"""
    rises = []
    for index in range(len(times) - 1):
        before, after = values[index], values[index + 1]
        if before < threshold <= after:
            fraction = (threshold - before) / (after - before)
            rises.append(times[index] + fraction * (times[index + 1] - times[index]))
    return rises


def sweep_frequencies(rises, marks, settle_ns):
    """Frequency of each band from the rises that the deck counted

    marks holds, for each band, the switch time and the times just after the
    first and last measured rise, and the deck's count of measured rises. The
    first band settles for settle_ns from the start, later bands for the
    switch settling time.
    """
    if not marks:
        raise BenchError("no bands in the sweep")
    frequencies = []
    for index, (switch, first, last, counted) in enumerate(marks):
        wait = settle_ns if index == 0 else SWITCH_SETTLE_NS
        after = marks[index + 1][0] if index + 1 < len(marks) else math.inf
        if counted != MEASURED_PERIODS or not switch < first < last <= after:
            raise BenchError(f"band {index} of the sweep: {counted:.0f} rises counted, switch and marks at "
                             f"{switch * 1e9:.3f}, {first * 1e9:.3f}, {last * 1e9:.3f} ns")
        start = max((time for time in rises if time < first), default=-math.inf)
        stop = max((time for time in rises if time < last), default=-math.inf)
        between = [time for time in rises if start < time <= stop]
        if start < switch + wait * 1e-9 or len(between) != MEASURED_PERIODS:
            raise BenchError(f"band {index} of the sweep: the waveform does not hold the {MEASURED_PERIODS} "
                             f"periods counted after {wait} ns of settling")
        frequencies.append(MEASURED_PERIODS / (stop - start))
    return frequencies


def band_sweeps(env, run_dir, sweeps, settle_ns=SETTLE_NS, edit=None):
    """Frequency at each (band, code) from sweeps given as {name: (code, bands)}, and the CPU seconds

    edit, when given, takes a sweep's name and deck text and returns the deck to run.
    """
    decks = {name: sweep_deck(env, name, code, bands, settle_ns) for name, (code, bands) in sweeps.items()}
    if edit:
        decks = {name: edit(name, text) for name, text in decks.items()}
    for name in decks:
        (run_dir / f"{name}.dat").unlink(missing_ok=True)
    results = run_parallel(run_dir, decks)
    frequencies = {}
    cpu = 0.0
    for name, (code, bands) in sweeps.items():
        log, seconds = results[name]
        values = figures(log)
        keys = [[f"{key}{index}" for key in ("switch", "first", "last", "rises")] for index in range(len(bands))]
        missing = [key for band_keys in keys for key in band_keys if key not in values]
        if missing:
            raise BenchError(f"{name}: no {', '.join(missing[:4])} in the log")
        times, waveform = read_waveform(run_dir / f"{name}.dat")
        marks = [[values[key] for key in band_keys] for band_keys in keys]
        measured = sweep_frequencies(rise_times(times, waveform, half_supply()), marks, settle_ns)
        for band, frequency in zip(bands, measured):
            progress(f"band {band} code {code}: {frequency / 1e6:.2f} MHz")
            frequencies[(band, code)] = frequency
        progress(f"{name}: {seconds:.0f} CPU s, {times[-1] * 1e9:.1f} ns")
        cpu += seconds
    return frequencies, cpu


def dco_points(env, run_dir, points, settle_ns=SETTLE_NS):
    """Frequency at each (band, code), each from a run of its own, and the CPU seconds"""
    suffix = "" if settle_ns == SETTLE_NS else f"_s{settle_ns}"
    sweeps = {f"dco_b{band}_c{code}{suffix}": (code, [band]) for band, code in points}
    return band_sweeps(env, run_dir, sweeps, settle_ns)


def checked_periods(periods):
    """Periods by band, checked to be positive and to rise with the band"""
    bands = sorted(periods)
    if not bands or any(band not in BANDS for band in bands):
        raise BenchError(f"bands outside 0 to 15: {bands}")
    values = [periods[band] for band in bands]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"periods are not all positive: {periods}")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise BenchError(f"the period does not rise with the band: {periods}")
    return bands


def predict_band(periods, target_s):
    """Band whose period at the middle code, linear in the band between measured bands, lies nearest the target"""
    bands = checked_periods(periods)
    if len(bands) < 2:
        raise BenchError(f"two bands are needed to predict a third: {periods}")

    # Interpolate the period over every band, extending the end segments
    def period(band):
        upper = next((index for index, measured in enumerate(bands) if measured >= band), len(bands) - 1)
        upper = max(1, upper)
        low, high = bands[upper - 1], bands[upper]
        return periods[low] + (periods[high] - periods[low]) * (band - low) / (high - low)

    return min(BANDS, key=lambda band: abs(1 / period(band) - 1 / target_s))


def choose_band(periods, target_s):
    """Band whose middle code runs nearest the target, or None while the measured bands leave it open"""
    bands = checked_periods(periods)

    # Beyond the fastest or slowest band
    if target_s <= periods[bands[0]]:
        return bands[0] if bands[0] == BANDS[0] else None
    if target_s >= periods[bands[-1]]:
        return bands[-1] if bands[-1] == BANDS[-1] else None

    # Between two measured bands, which must be adjacent to settle the choice
    faster = max(band for band in bands if periods[band] < target_s)
    slower = min(band for band in bands if periods[band] >= target_s)
    if slower - faster != 1:
        return None
    if abs(1 / periods[faster] - 1 / target_s) <= abs(1 / periods[slower] - 1 / target_s):
        return faster
    return slower


def fit_codes(f_middle, target):
    """Two codes 32 apart about the lock code, guessed from a span of 15% of f"""
    guess = round(MIDDLE_CODE + (target - f_middle) / (0.15 * target / 255))
    return [max(0, min(223, guess - 16)), max(32, min(255, guess + 16))]


def lock_fit(band, frequencies, target):
    """Gain, frequency at code 0 and lock code from two points of one band"""
    (code_a, f_a), (code_b, f_b) = sorted(frequencies.items())
    if code_b == code_a:
        raise BenchError(f"band {band}: two distinct codes are needed: {frequencies}")
    gain = (f_b - f_a) / (code_b - code_a)
    if not gain > 0:
        raise BenchError(f"DCO gain is not positive in band {band}: {frequencies}")
    f_code0 = f_a - gain * code_a
    lock_code = round((target - f_code0) / gain)
    if not 0 <= lock_code <= 255:
        raise BenchError(f"band {band} cannot reach {target / 1e6:.0f} MHz: {frequencies}")
    return {"gain_hz": gain, "f_code0_hz": f_code0, "lock_code": lock_code}


def fit_dco(env, run_dir, local_settle_ns=SETTLE_NS):
    """Band, gain and lock code near 640 MHz; local_settle_ns sets how long the two codes settle"""
    target = 16 * REF_HZ
    target_s = 1 / target

    # Measure the fastest, middle and slowest bands at the middle code
    ends, cpu = dco_points(env, run_dir, [(band, MIDDLE_CODE) for band in (0, 8, 15)], RANKING_SETTLE_NS)
    periods = {band: 1 / frequency for (band, _), frequency in ends.items()}

    # Measure the predicted band and its neighbours, which settles the band
    guess = predict_band(periods, target_s)
    progress(f"band {guess} predicted from the period")
    neighbours = [band for band in (guess - 1, guess, guess + 1) if band in BANDS and band not in periods]
    if neighbours:
        near, seconds = dco_points(env, run_dir, [(band, MIDDLE_CODE) for band in neighbours], RANKING_SETTLE_NS)
        periods.update({band: 1 / frequency for (band, _), frequency in near.items()})
        cpu += seconds
    band = choose_band(periods, target_s)
    if band is None:
        table = ", ".join(f"{key}: {1e-6 / value:.1f}" for key, value in sorted(periods.items()))
        raise BenchError(f"band {guess} was predicted but the bands measured do not settle the choice (MHz {table})")

    # Fit the gain near the lock code, on points settled for local_settle_ns
    # A point that the ranking already measured with the same settling is not run again.
    codes = fit_codes(1 / periods[band], target)
    local = {}
    if local_settle_ns == RANKING_SETTLE_NS and MIDDLE_CODE in codes:
        local[(band, MIDDLE_CODE)] = 1 / periods[band]
    missing = [(band, code) for code in codes if (band, code) not in local]
    measured, seconds = dco_points(env, run_dir, missing, local_settle_ns)
    local.update(measured)
    cpu += seconds
    fit = lock_fit(band, {code: local[(band, code)] for code in codes}, target)
    return {"band": band, **fit, "cpu_s": cpu}

"""DAC step response"""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dco_point import RING_SUPPLY, SLOWEST_HZ, TRAN_STEP, dco_lines, nodesets, read_waveform, rise_loop, rise_times
from simulation import BenchError, bus, digital_driver, figures, half_supply, header, progress, run_ngspice

# Wait 25 ns after the ring's start, because 10 ns after it the ring still ran 0.5 MHz fast at tt,
# which is 5% of a 32-code step and about 2% of the 64 codes the model bench steps.
SETTLE_NS = 25
AFTER_NS = 32

# Average f_low over eight periods and fit f_high to the tail, because the simulated period
# scatters by up to 0.1% from one period to the next. In a run this short the mean of the last
# periods read 1 to 5% of the step low.
LOW_PERIODS = 8
FIT_START_S = 12e-9
FIT_POINTS = 8
TAIL_GRID_S = np.geomspace(1e-9, 60e-9, 300)

# Share of the step a response must reach before its time constant is read
TIME_CONSTANT_LEVEL = 1 - math.exp(-1)


@dataclass
class DacStep:
    band: int
    code_low: int
    code_high: int
    f_low_hz: float
    f_high_hz: float
    gain_hz: float
    tail_s: float
    times_s: np.ndarray
    freq_hz: np.ndarray
    response: np.ndarray
    cpu_s: float


def driver_level(code, bit):
    """Input level of a fine driver, which inverts"""
    vdd = 2 * half_supply()
    return 0.0 if code >> bit & 1 else vdd


def step_control(name, code_low, code_high, end_ns, after_ns):
    """Settle at code_low, count its periods, step the drivers and run on"""
    end = f"{end_ns * 0.999:.3f}e-9"
    changed = [bit for bit in range(8) if (code_low ^ code_high) >> bit & 1]
    lines = [".control", "set num_threads=1", "set wr_singlescale",
             f"stop when time > {SETTLE_NS}n", "run"]

    # Count the periods at code_low
    lines += [*rise_loop(1, end), "let first = time[length(time) - 1]",
              *rise_loop(LOW_PERIODS, end), "let last = time[length(time) - 1]",
              "let rises_low = rises"]

    # Step the changed bits at once and run on
    lines += [f"alter vfine{bit}_in dc={driver_level(code_high, bit)}" for bit in changed]
    lines += ["let switch = time[length(time) - 1]", f"let until = switch + {after_ns}e-9",
              "delete all", "stop when time > $&until", f"if time[length(time) - 1] < {end}", "  resume", "end",
              "let stop_time = time[length(time) - 1]",
              "print first last rises_low switch stop_time", f"wrdata {name}.dat v(phase0)", ".endc"]
    return lines


def step_deck(env, name, band, code_low, code_high, after_ns=AFTER_NS):
    """The DCO deck of dco_point, with the fine code stepped through its drivers"""
    end_ns = SETTLE_NS + (LOW_PERIODS + 2) * 1e9 / SLOWEST_HZ + after_ns
    lines = [f"DAC step, band {band}, code {code_low} to {code_high}",
             header(env, ["ring_bias", "fine_dac", "dco_ring"]), *dco_lines(band, code_low)]
    lines += [".save v(phase0)", f".tran {TRAN_STEP} {end_ns:.0f}n"]
    lines += step_control(name, code_low, code_high, end_ns, after_ns)
    lines.append(".end")
    return "\n".join(lines)


def low_frequency(rises, first, last):
    """Frequency over the periods the deck counted before the step"""
    start = max((time for time in rises if time < first), default=-math.inf)
    stop = max((time for time in rises if time < last), default=-math.inf)
    between = [time for time in rises if start < time <= stop]
    if start < SETTLE_NS * 1e-9 or len(between) != LOW_PERIODS:
        raise BenchError(f"the waveform does not hold {LOW_PERIODS} periods after {SETTLE_NS} ns")
    return LOW_PERIODS / (stop - start)


def step_periods(rises, switch):
    """Mid-period times from the step and the frequency of each period that ends after it"""
    rises = np.asarray(rises)
    ends = np.nonzero(rises > switch)[0]
    ends = ends[ends > 0]
    starts, stops = rises[ends - 1], rises[ends]
    return 0.5 * (starts + stops) - switch, 1 / (stops - starts)


def settled(after, frequency):
    """Settled frequency and time constant of f = f_high - b exp(-t / tau) fitted to the late periods"""
    late = after >= FIT_START_S
    if np.count_nonzero(late) < FIT_POINTS:
        raise BenchError(f"only {np.count_nonzero(late)} periods from {FIT_START_S * 1e9:.0f} ns after the step")

    # Solve for f_high and b at each tau and keep the closest fit
    best = None
    for tau in TAIL_GRID_S:
        basis = np.column_stack([np.ones(np.count_nonzero(late)), -np.exp(-after[late] / tau)])
        solution, *_ = np.linalg.lstsq(basis, frequency[late], rcond=None)
        error = float(np.sum((basis @ solution - frequency[late]) ** 2))
        if best is None or error < best[0]:
            best = (error, float(solution[0]), float(tau))
    if best[2] >= TAIL_GRID_S[-1]:
        raise BenchError(f"the step's tail is slower than {TAIL_GRID_S[-1] * 1e9:.0f} ns")
    return best[1], best[2]


def step_from_log(name, log, waveform_path, band, code_low, code_high, cpu_s):
    values = figures(log)
    keys = ["first", "last", "rises_low", "switch", "stop_time"]
    missing = [key for key in keys if key not in values]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in the log")
    if values["rises_low"] != LOW_PERIODS or not values["first"] < values["last"] <= values["switch"]:
        raise BenchError(f"{name}: {values['rises_low']:.0f} rises counted before the step")

    # Read the periods either side of the step
    times, waveform = read_waveform(waveform_path)
    rises = rise_times(times, waveform, half_supply())
    f_low = low_frequency(rises, values["first"], values["last"])
    after, frequency = step_periods(rises, values["switch"])

    # Fit the settled frequency
    f_high, tail = settled(after, frequency)
    gain = (f_high - f_low) / (code_high - code_low)
    if not gain > 0:
        raise BenchError(f"{name}: the ring moved from {f_low / 1e6:.3f} to {f_high / 1e6:.3f} MHz, "
                         f"against the code's direction")
    response = (frequency - f_low) / (f_high - f_low)
    return DacStep(band=band, code_low=code_low, code_high=code_high, f_low_hz=f_low, f_high_hz=f_high,
                   gain_hz=gain, tail_s=tail, times_s=after, freq_hz=frequency, response=response, cpu_s=cpu_s)


def measure(env, run_dir, band, code_low, code_high, after_ns=AFTER_NS):
    """Step the fine code with the ring running and return its frequency period by period"""
    for name, value in (("band", band), ("code_low", code_low), ("code_high", code_high)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise BenchError(f"{name} must be an integer, got {value!r}")
    if not 0 <= band <= 15 or not (0 <= code_low <= 255 and 0 <= code_high <= 255) or code_low == code_high:
        raise BenchError(f"no step from band {band}, code {code_low} to {code_high}")

    name = f"dac_step_b{band}_c{code_low}_{code_high}"
    run_dir = Path(run_dir)
    (run_dir / f"{name}.dat").unlink(missing_ok=True)
    log, cpu = run_ngspice(run_dir, name, step_deck(env, name, band, code_low, code_high, after_ns))
    step = step_from_log(name, log, run_dir / f"{name}.dat", band, code_low, code_high, cpu)
    progress(f"band {band}, code {code_low} to {code_high}: {step.f_low_hz / 1e6:.3f} to "
             f"{step.f_high_hz / 1e6:.3f} MHz, {cpu:.0f} CPU s")
    return step


def crossing_time(step, level):
    """First time after the step at which the response reaches level, linear between periods"""
    above = np.nonzero(step.response >= level)[0]
    if len(above) == 0:
        raise BenchError(f"the response never reaches {level:.3f}")
    index = above[0]
    if index == 0:
        return float(step.times_s[0])
    before, after = step.response[index - 1], step.response[index]
    share = (level - before) / (after - before)
    return float(step.times_s[index - 1] + share * (step.times_s[index] - step.times_s[index - 1]))


def shortfall(step, time_s):
    """Share of the step still missing at a time after the step"""
    if not step.times_s[0] <= time_s <= step.times_s[-1]:
        raise BenchError(f"no periods about {time_s * 1e9:.0f} ns after the step")
    return float(1 - np.interp(time_s, step.times_s, step.response))


# DC current of the DAC at each code, read in its bias_n diode
def current_deck(env, name, codes):
    lines = [f"DAC currents, codes {' '.join(str(code) for code in codes)}",
             header(env, ["ring_bias", "fine_dac"]),
             *RING_SUPPLY,
             f"xdac vdda vssa vring nbias {bus('fine', 8)} bias_p bias_n fine_dac",
             "vbias_enable_in bias_enable_in 0 0",
             "xbias_enable bias_enable_in vssd vssd vddd vddd bias_enable sky130_fd_sc_hd__inv_2",
             nodesets()]
    lines += [digital_driver(f"fine{bit}", codes[0] >> bit & 1) for bit in range(8)]
    lines += [".control", "set num_threads=1"]
    for index, code in enumerate(codes):
        lines += [f"alter vfine{bit}_in dc={driver_level(code, bit)}" for bit in range(8)]
        lines += ["op", f"let current{index} = @m.xdac.xndiode.msky130_fd_pr__nfet_01v8[id]",
                  f"print current{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def dac_currents(env, run_dir, codes):
    """The DAC's output current at each code, from operating points, and the CPU seconds"""
    codes = list(codes)
    if not codes or any(isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 255
                        for code in codes):
        raise BenchError(f"codes must be integers from 0 to 255, got {codes}")
    name = "dac_currents"
    log, cpu = run_ngspice(Path(run_dir), name, current_deck(env, name, codes))
    values = figures(log)
    missing = [index for index in range(len(codes)) if f"current{index}" not in values]
    if missing:
        raise BenchError(f"{name}: no current for codes {[codes[index] for index in missing]} in the log")
    currents = {code: abs(values[f"current{index}"]) for index, code in enumerate(codes)}
    progress(f"{name}: " + ", ".join(f"code {code} {current * 1e6:.3f} uA" for code, current in currents.items())
             + f", {cpu:.0f} CPU s")
    return currents, cpu

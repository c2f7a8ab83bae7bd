#!/usr/bin/env python3
"""Band bank bit steps"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulation  # noqa: E402

BITS = 4
# One instance with every bit off, then one with each bit alone on
STATES = ["off"] + [f"bit{bit}" for bit in range(BITS)]

# Measure at the lock frequency. The 147 kOhm plate pulls are only a few times the
# plates' reactance here, so the off state's capacitance depends on frequency. The
# switches' on-resistance (about 17 ps with their capacitors) lowers every step by
# the same half per cent, so it drops out of the weights.
FREQUENCY_HZ = 640e6


def band_code(state):
    return 0 if state == "off" else 1 << int(state[3:])


def bank_deck(env):
    lines = ["Band bank bit steps", simulation.header(env, []),

             # Bias both outputs at half the supply, where the ring's outputs sit on average.
             # The capacitors block DC, so the plates stay at vmid whatever this level is.
             "vcommon common 0 {vdd/2}"]

    # Drive each instance with 1 V differential, half on each output
    for state in STATES:
        code = band_code(state)
        bits = " ".join(f"{state}_band{bit}" for bit in range(BITS))
        lines += [f"x{state} {state}_p {state}_n vdda vssa {bits} band_bank",
                  f"vp_{state} {state}_p common dc 0 ac 0.5",
                  f"vn_{state} {state}_n common dc 0 ac 0.5 180"]
        lines += [simulation.digital_driver(f"{state}_band{bit}", code >> bit & 1) for bit in range(BITS)]

    # Print the imaginary part of each output's source current
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"]
    for state in STATES:
        lines += [f"let {state}_ip = imag(i(vp_{state}))", f"let {state}_in = imag(i(vn_{state}))",
                  f"print {state}_ip", f"print {state}_in"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def differential_ff(source_ip, source_in, frequency_hz=FREQUENCY_HZ):
    """Capacitance between the outputs, in fF, from the imaginary source currents at 1 V differential

    A source's current flows into its positive node, so the bank draws -i from each.
    Half the difference of the two outputs' currents is the differential current.
    """
    current = (-source_ip + source_in) / 2
    return current / (2 * math.pi * frequency_hz) * 1e15


def bit_steps(capacitance):
    """On-to-off step of each bit, in fF, from the capacitance of each state"""
    missing = [state for state in STATES if state not in capacitance]
    if missing:
        raise simulation.BenchError(f"no capacitance for {', '.join(missing)}")
    steps = [capacitance[f"bit{bit}"] - capacitance["off"] for bit in range(BITS)]
    for bit, step in enumerate(steps):
        if not step > 0:
            raise simulation.BenchError(f"bit {bit} adds no capacitance: step {step:.3g} fF")
    return steps


def weight_error_pct(steps):
    """Largest departure of a bit's step from 2**k times bit 0's, in per cent"""
    return max(abs(step / (2 ** bit * steps[0]) - 1) for bit, step in enumerate(steps) if bit > 0) * 100


def main():
    env = simulation.environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    simulation.progress(f"corner {env['SIGNOFF_CORNER']}, run folder {run_dir}")

    # Run the small-signal deck
    text, cpu = simulation.run_ngspice(run_dir, "bank", bank_deck(env))
    values = simulation.figures(text)

    # Convert currents to capacitance
    capacitance = {}
    for state in STATES:
        names = [f"{state}_ip", f"{state}_in"]
        if not all(name in values for name in names):
            raise simulation.BenchError(f"bank.log has no {' or '.join(names)}")
        capacitance[state] = differential_ff(values[names[0]], values[names[1]])
        simulation.progress(f"{state}: {capacitance[state]:.3f} fF")

    # Judge the weights
    steps = bit_steps(capacitance)
    print(f"off_ff = {capacitance['off']:.3f}")
    for bit, step in enumerate(steps):
        print(f"step_ff_bit{bit} = {step:.3f}")
    print(f"weight_err_pct = {weight_error_pct(steps):.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    simulation.run_main(main)

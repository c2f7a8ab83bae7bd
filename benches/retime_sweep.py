#!/usr/bin/env python3
"""Retiming sweep of the phase sampler"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_point  # noqa: E402
import loop_logs  # noqa: E402
import simulation  # noqa: E402
from simulation import ROOT, bus, bus_msb  # noqa: E402

LOOP = ROOT / "benches/loop"

DCO_HZ = 16 * simulation.REF_HZ * (1 + 0.25 / 256)


def deck(image, start_lsb, refs):
    args = [f"+f_code0_hz={DCO_HZ:.6e}", "+gain_hz=0", "+count_delay_s=210e-12",
            "+carry_delay_s=650e-12", f"+start_phase_lsb={start_lsb}"]
    lines = ["Retiming sweep of the phase sampler", simulation.header(os.environ, ["phase_sampler"]),
             simulation.BRIDGES, simulation.reference_source(5),
             f"adigital_in [ref_clock {bus_msb('code', 16)} {bus_msb('count_sample', 6)}]"
             f" [d_ref_clock {bus_msb('d_code', 16)} {bus_msb('d_count_sample', 6)}] to_digital",
             f"aring_model [d_ref_clock {bus_msb('d_code', 16)} {bus_msb('d_count_sample', 6)}]"
             f" [{bus_msb('d_ring', 16)} {bus_msb('d_count', 6)}] null sweep",
             simulation.cosim_model("sweep", image, args),
             ".model ring_node dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)",
             f"aring [{bus_msb('d_ring', 16)}] [{bus_msb('ring', 16)}] ring_node",
             f"acount [{bus_msb('d_count', 6)}] [{bus_msb('count', 6)}] to_analog"]
    lines += [f"xbuffer{k} vddd vssd ring{k} phase{k} tap{k} phase_buffer" for k in range(16)]
    lines += [f"cphase{k} phase{k} vssd 50f" for k in range(16)]
    lines += [f"ctap{k} tap{k} vssd 20f" for k in range(16) if k != 10]
    lines += ["xsampler vddd vssd ref " + bus("phase", 16) + " tap10 " + bus("count", 6),
              "+ " + bus("code", 16) + " " + bus("count_sample", 6) + " ref_clock phase_sampler",
              ".save v(ref_clock) v(xsampler.ref_branch2) v(phase10) v(tap10) v(xsampler.ref_retimed)",
              f".tran {dco_point.TRAN_STEP} {refs * 25 + 5}n",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata sweep.dat v(ref_clock) v(xsampler.ref_branch2) v(phase10) v(tap10) v(xsampler.ref_retimed)",
              ".endc", ".end"]
    return "\n".join(lines)


def decode(run_dir):
    rows = []
    with open(run_dir / "sweep_samples.log") as handle:
        next(handle)
        for line in handle:
            fields = line.split()
            rows.append((float(fields[0]), fields[1], fields[2], int(fields[3], 16), int(fields[4])))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Sweep ref across the retiming point")
    parser.add_argument("--start-lsb", type=float, default=331.0)
    parser.add_argument("--refs", type=int, default=13)
    args = parser.parse_args()

    env = simulation.environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    image = simulation.compile_cosim(run_dir, "sweep_top", [LOOP / "sweep_top.sv", LOOP / "dco_stand_in.sv"])
    simulation.run_ngspice(run_dir, "sweep", deck(image, args.start_lsb, args.refs))

    # Compare the decoded phase word with the ring's own
    print("index true_p decoded_p fraction code")
    errors = 0
    for index, (time_s, count, step, code, count_sample) in enumerate(decode(run_dir)):
        # The ring starts on the second reference edge, so skip what came before
        if index < 2 or "x" in count + step:
            continue
        true_p = 16 * int(count) + int(step)
        fraction = loop_logs.fraction(code)
        if fraction is None:
            print(f"{index} {true_p % 1024} invalid - {code:016b}")
            continue
        decoded = 16 * (count_sample - (fraction >= 10)) + fraction
        difference = loop_logs.wrap(decoded - true_p, 1024)
        errors += abs(difference) > 2
        print(f"{index} {true_p % 1024} {decoded % 1024} {fraction} {code:016b} {difference:+d}")
    print(f"count_errors = {errors}")


if __name__ == "__main__":
    main()

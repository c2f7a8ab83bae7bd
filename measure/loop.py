# Loop lock and phase error command

import argparse

import numpy as np

from . import cli
from .edges import edge_times
from .errors import MeasureError
from .phase import lock_status, model_error_pct, phase_errors, unwrapped_phase_errors
from .table import read_errors, write_errors
from .wrdata import read_wrdata


def read_edge_list(path):
    """Read edge times, one a line, which must rise strictly."""
    try:
        lines = open(path).read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    try:
        edges = np.array([float(line) for line in lines])
    except ValueError:
        raise MeasureError(f"{path}: a line is not a time") from None
    if len(edges) < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{path}: needs two or more finite, rising edge times")
    return edges


def usable_refs(ref_edges, dco_edges, end_time):
    """Return the indices of the reference edges that lie between DCO edges.

    Reference edges before the first DCO edge are left out, as start-up.
    One after the last DCO edge is left out only when the run ended within
    two DCO periods of it, because a DCO that stops must not shorten the
    window quietly.
    """
    if len(dco_edges) < 2:
        raise MeasureError(f"{len(dco_edges)} DCO edges, a phase needs two")
    dco_period = np.median(np.diff(dco_edges))
    index = np.flatnonzero(ref_edges >= dco_edges[0])
    late = ref_edges[index] >= dco_edges[-1]
    if late.any():
        first_late = ref_edges[index][late][0]
        if end_time - first_late > 2 * dco_period:
            raise MeasureError(f"DCO has no edge after {dco_edges[-1]:.6g} s, "
                               f"reference runs on to {ref_edges[-1]:.6g} s")
        index = index[~late]
    return index


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.loop",
        description="Phase error and lock of the loop in an ngspice wrdata file. "
                    "Reference edge index 0 is the first rising edge of the "
                    "reference in the file.")
    parser.add_argument("wrdata")
    parser.add_argument("--ref", required=True, help="reference column, e.g. v(ref)")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--dco", help="DCO phase column, e.g. v(phase2)")
    source.add_argument("--dco-edges", help="text file of the DCO phase's rising edge times (s), one a line, "
                                            "as a behavioural DCO writes them")
    parser.add_argument("--skip-refs", type=int, default=0, help="reference edges to leave out at the start")
    parser.add_argument("--window", type=int, default=40, help="reference periods judged for lock")
    parser.add_argument("--vdd", type=float, help="supply (V), threshold at vdd/2")
    parser.add_argument("--ref-delay", type=float, default=0.0,
                        help="seconds added to every reference edge, to judge at a later sampling instant")
    parser.add_argument("--errors-out", help="CSV of the phase error at each reference edge")
    parser.add_argument("--model-errors", help="model CSV (index, err_unwrapped_lsb) to compare with")
    parser.add_argument("--step", type=float, default=24.0, help="phase step (LSB) for model_err_pct")
    args = parser.parse_args(argv)

    def measure():
        # Read the waveform
        cli.progress("loop", f"reading {args.wrdata}")
        names = [args.ref] + ([args.dco] if args.dco else [])
        time, columns = read_wrdata(args.wrdata, names)
        cli.progress("loop", f"{len(time)} points to {time[-1]:.6g} s")

        # Find rising edges
        ref_edges = edge_times(time, columns[args.ref], vdd=args.vdd) + args.ref_delay
        if args.dco:
            dco_edges = edge_times(time, columns[args.dco], vdd=args.vdd)
        else:
            dco_edges = read_edge_list(args.dco_edges)
        cli.progress("loop", f"{len(ref_edges)} reference edges, {len(dco_edges)} DCO edges")

        # Keep reference edges that can be measured
        if args.skip_refs < 0:
            raise MeasureError("--skip-refs must not be negative")
        index = usable_refs(ref_edges, dco_edges, time[-1])
        index = index[index >= args.skip_refs]
        if len(index) < args.window + 1:
            raise MeasureError(f"{len(index)} usable reference edges, a window of "
                               f"{args.window} periods needs {args.window + 1}")
        refs = ref_edges[index]

        # Measure phase error at each reference edge
        wrapped = phase_errors(refs, dco_edges)
        unwrapped = unwrapped_phase_errors(refs, dco_edges)

        # Judge lock over the final window
        result = lock_status(refs, dco_edges, window=args.window)
        cli.progress("loop", f"window {result.window_start_s:.6g} s to {result.window_stop_s:.6g} s")

        cli.figure("locked", result.locked)
        cli.figure("phase_err_max_lsb", result.phase_err_max_lsb)
        cli.figure("freq_err_ppm", result.freq_err_ppm)
        cli.figure("f_dco_mhz", result.f_dco_hz / 1e6)
        cli.figure("f_ref_mhz", result.f_ref_hz / 1e6)
        cli.figure("refs", int(len(refs)))

        # Write the table
        if args.errors_out:
            write_errors(args.errors_out, index, refs, wrapped, unwrapped)
            cli.progress("loop", f"wrote {args.errors_out}")

        # Compare with the model by reference index
        if args.model_errors:
            model = read_errors(args.model_errors)
            position = np.searchsorted(index, model["index"])
            position = np.minimum(position, len(index) - 1)
            absent = index[position] != model["index"]
            if absent.any():
                raise MeasureError(f"model reference edge {model['index'][absent][0]} "
                                   "is not among the run's usable edges")
            cli.figure("model_err_pct",
                       model_error_pct(model["err_unwrapped_lsb"], unwrapped[position], args.step))
            cli.figure("model_refs", int(len(position)))

    cli.run("loop", measure)


if __name__ == "__main__":
    main()

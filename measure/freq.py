# Clock frequency command

import argparse

from . import cli
from .clock import mean_frequency, periods
from .edges import edge_times
from .wrdata import read_wrdata


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.freq",
        description="Mean frequency of a clock in an ngspice wrdata file.")
    parser.add_argument("wrdata")
    parser.add_argument("--signal", required=True, help="column name, e.g. v(phase2)")
    parser.add_argument("--from", dest="start", type=cli.parse_time, help="window start (s)")
    parser.add_argument("--to", dest="stop", type=cli.parse_time, help="window end (s)")
    parser.add_argument("--vdd", type=float, help="supply (V), threshold at vdd/2")
    parser.add_argument("--falling", action="store_true", help="use falling edges")
    args = parser.parse_args(argv)

    def measure():
        # Read the waveform
        cli.progress("freq", f"reading {args.wrdata}")
        time, columns = read_wrdata(args.wrdata, [args.signal])

        # Find edges and count cycles in the window
        edges = edge_times(time, columns[args.signal], rising=not args.falling, vdd=args.vdd)
        if args.start is not None:
            edges = edges[edges >= args.start]
        if args.stop is not None:
            edges = edges[edges <= args.stop]
        cli.progress("freq", f"{len(edges)} edges of {args.signal} in the window")
        frequency = mean_frequency(edges)
        cycle = periods(edges)

        # Report figures
        cli.figure("f_mhz", frequency / 1e6)
        cli.figure("cycles", len(cycle))
        cli.figure("period_min_ps", cycle.min() * 1e12)
        cli.figure("period_max_ps", cycle.max() * 1e12)

    cli.run("freq", measure)


if __name__ == "__main__":
    main()

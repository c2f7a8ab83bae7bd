# Lock transient plot

import argparse

import numpy as np

from . import cli
from .phase import CYCLE_LSB, PHASES
from .table import read_errors


def dco_frequency(table):
    """Return the midpoint times and DCO frequency of each reference period.

    The frequency comes from the unwrapped phase error, because every
    reference period holds 256 LSB plus the change in error. It needs
    consecutive indices and the time_s column.
    """
    if "time_s" not in table or len(table["index"]) < 2:
        return None
    consecutive = np.diff(table["index"]) == 1
    time = table["time_s"]
    cycles = (np.diff(table["err_unwrapped_lsb"]) + CYCLE_LSB) / PHASES
    frequency = cycles / np.diff(time)
    middle = (time[:-1] + time[1:]) / 2
    return middle[consecutive], frequency[consecutive]


def plot_lock_transient(errors_csv, png):
    """Draw phase error (and DCO frequency) against time. False if skipped."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        cli.progress("plot", "skipped, matplotlib is not installed")
        return False

    table = read_errors(errors_csv)
    time_us = table["time_s"] * 1e6 if "time_s" in table else table["index"]
    frequency = dco_frequency(table)
    rows = 1 if frequency is None else 2

    # Draw phase error
    figure, axes = pyplot.subplots(rows, 1, sharex=True, figsize=(6, 2.2 * rows), squeeze=False)
    axes = axes[:, 0]
    axes[0].plot(time_us, table["err_unwrapped_lsb"], ".-", markersize=3, label="unwrapped")
    if "err_lsb" in table:
        axes[0].plot(time_us, table["err_lsb"], ".", markersize=3, label="wrapped")
    axes[0].axhspan(-2, 2, color="0.9")
    axes[0].set_ylabel("phase error (LSB)")
    axes[0].legend(fontsize="small")

    # Draw DCO frequency
    if frequency is not None:
        axes[1].plot(frequency[0] * 1e6, frequency[1] / 1e6, ".-", markersize=3)
        axes[1].set_ylabel("f DCO (MHz)")
    axes[-1].set_xlabel("time (µs)" if "time_s" in table else "reference edge")

    figure.tight_layout()
    figure.savefig(png, dpi=100)
    pyplot.close(figure)
    cli.progress("plot", f"wrote {png}")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.plot",
        description="Lock transient plot from the CSV that measure.loop writes.")
    parser.add_argument("errors_csv")
    parser.add_argument("--out", required=True, help="PNG file")
    args = parser.parse_args(argv)
    cli.run("plot", lambda: plot_lock_transient(args.errors_csv, args.out))


if __name__ == "__main__":
    main()

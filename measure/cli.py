# Command-line helpers

import sys

from .errors import MeasureError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_time(text):
    """Read a time in seconds, with an optional SPICE suffix (10n, 2.5u)."""
    value = text.strip().lower().rstrip("s")
    scale = 1.0
    if value and value[-1] in SUFFIXES:
        scale = SUFFIXES[value[-1]]
        value = value[:-1]
    try:
        return float(value) * scale
    except ValueError:
        raise MeasureError(f"cannot read time {text!r}") from None


def progress(tool, message):
    print(f"{tool}: {message}", file=sys.stderr, flush=True)


def figure(name, value):
    if isinstance(value, int):
        print(f"{name} = {value}", flush=True)
    else:
        print(f"{name} = {value:.6g}", flush=True)


def run(tool, main):
    """Run main(), turning a measurement error into a message and exit 1."""
    try:
        main()
    except MeasureError as error:
        print(f"{tool}: error: {error}", file=sys.stderr)
        sys.exit(1)

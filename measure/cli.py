"""Shared entry point of the bench scripts."""

import argparse
import os
import re
import sys
from pathlib import Path

from measure.waves import MeasurementError

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def run(figures, arguments=None):
    """Parse the common options, call figures(options) and print its figures."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder that holds the waveform files")
    parser.add_argument("--stop", type=float, required=True, help="stop time of the transient, s")
    parser.add_argument("--rows", type=int, default=0, help="rows the bench must hold")
    options = parser.parse_args(arguments)
    options.dir = Path(options.dir)
    return report(lambda: figures(options), "measurement")


def report(compute, label, errors=(MeasurementError,)):
    """Print the figures that compute() returns, or its error; return the exit status."""
    try:
        results = compute()
    except errors as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


def read_figures(path):
    """Figures that report() printed into a log, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such log")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: unreadable line {line!r}") from None
    return found

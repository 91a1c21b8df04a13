"""Shared entry point of the bench scripts."""

import argparse
import os
import sys
from pathlib import Path

from measure.waves import MeasurementError


def run(figures, arguments=None):
    """Parse the common options, call figures(options) and print its figures."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder that holds the waveform files")
    parser.add_argument("--stop", type=float, required=True, help="stop time of the transient, s")
    parser.add_argument("--rows", type=int, default=0, help="rows the bench must hold")
    options = parser.parse_args(arguments)
    options.dir = Path(options.dir)
    try:
        results = figures(options)
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0

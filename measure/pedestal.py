"""Output-referred pedestal of a zero-input row."""

import sys

from measure.cli import run
from measure.rows import read_rows
from measure.waves import MeasurementError, load

NAMES = ["az", "tx", "sample", "col", "hold_p", "hold_n"]
NOMINAL_GAIN = 2.0
# The pixel's reset and transfer switches inject unequal charge under mismatch, so a row
# with equal diffusion levels reaches the stage with up to about 11 mV of difference. The
# nominal gain times that difference is taken off; a 1.5% gain error on 30 mV is 0.45 mV.
ZERO_INPUT = 0.03


def figures(options):
    waves = load(options.dir / "pedestal.dat", NAMES, options.stop)
    rows = read_rows(waves)
    if len(rows) != options.rows:
        raise MeasurementError(f"{len(rows)} rows, expected {options.rows}")

    # judge the last row, clear of the wake
    row = rows[-1]
    if abs(row.input_difference) > ZERO_INPUT:
        raise MeasurementError(f"input difference {row.input_difference:+.4f} V is not zero")
    pedestal = row.output_difference - NOMINAL_GAIN * row.input_difference
    print(f"input {row.input_difference * 1e3:+.3f} mV, output {row.output_difference * 1e3:+.3f} mV")
    return {"pedestal_mv": pedestal * 1e3}


if __name__ == "__main__":
    sys.exit(run(figures))

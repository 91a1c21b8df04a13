"""Output-referred pedestal of a zero-input row."""

import sys

from measure.cli import run
from measure.rows import read_rows
from measure.waves import MeasurementError, load

NAMES = ["az", "tx", "sample", "col", "hold_p", "hold_n"]
NOMINAL_GAIN = 2.0
# Both samples of the row see one diffusion level, so the column moves only by the pixel
# switches' own kicks, well under a millivolt. A larger step means the bench is wrong.
ZERO_INPUT = 0.003


def figures(options):
    waves = load(options.dir / "pedestal.dat", NAMES, options.stop)
    rows = read_rows(waves)
    if len(rows) != options.rows:
        raise MeasurementError(f"{len(rows)} rows, expected {options.rows}")

    # judge the last row
    row = rows[-1]
    step = -row.input_difference
    if abs(step) > ZERO_INPUT:
        raise MeasurementError(f"column step {step * 1e3:+.3f} mV is not a zero input")

    # remove the column's own step from AZ opening to SAMPLE falling
    pedestal = row.output_difference - NOMINAL_GAIN * row.input_difference
    print(f"column step {step * 1e3:+.3f} mV, output {row.output_difference * 1e3:+.3f} mV")
    return {"pedestal_mv": pedestal * 1e3, "column_step_mv": step * 1e3}


if __name__ == "__main__":
    sys.exit(run(figures))

"""Highest output during a band of over-range rows, and the rows that follow it."""

import sys

import numpy as np

from measure.cli import run
from measure.rows import COMMON_MODE, load_rows, worst
from measure.waves import MeasurementError

NAMES = ["az", "tx", "sample", "col", "outp", "outn", "hold_p", "hold_n"]
BAND_ROWS = 8
SMALLEST_BAND_INPUT = 0.5


def figures(options):
    waves, rows = load_rows(options.dir / "overrange.dat", NAMES, options.stop, options.rows)
    for index, row in enumerate(rows):
        kind = "band" if index < BAND_ROWS else "after"
        print(f"  {kind} row at {row.sample_fall * 1e6:.3f} us: input {row.input_difference:+.4f} V, "
              f"held {row.hold_p:.4f} / {row.hold_n:.4f} V, common mode {row.common_mode:.4f} V")

    # check that the band really left the column's range
    band, after = rows[:BAND_ROWS], rows[BAND_ROWS:]
    if not after:
        raise MeasurementError("no row after the band")
    smallest = min(abs(row.input_difference) for row in band)
    if smallest < SMALLEST_BAND_INPUT:
        raise MeasurementError(f"a band row's input is only {smallest:.3f} V, "
                               f"not over {SMALLEST_BAND_INPUT} V")

    # highest output from the first row's AZ edge to the end of the band
    time = waves["time"]
    window = (time >= band[0].az_fall) & (time <= after[0].az_fall)
    highest = float(np.max(np.maximum(waves["outp"][window], waves["outn"][window])))

    zero = after[0]
    return {
        "max_output_v": highest,
        "band_input_v": smallest,
        "zero_row_difference_mv": abs(zero.output_difference - 2 * zero.input_difference) * 1e3,
        "zero_row_cm_error_mv": abs(zero.common_mode - COMMON_MODE) * 1e3,
        "level_error_mv": abs(worst(row.level_error() for row in after)) * 1e3,
    }


if __name__ == "__main__":
    sys.exit(run(figures))

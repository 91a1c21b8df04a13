"""Gain, pedestal, settling and level error of the sim bench."""

import sys

from measure.cli import run
from measure.rows import COMMON_MODE, check_signs, fit_gain, load_rows, settling_time, worst
from measure.waves import MeasurementError

NAMES = ["az", "tx", "sample", "col", "outp", "outn", "hold_p", "hold_n"]
STRETCHED = 1e-6
SETTLING_BAND = 0.6e-3
FINAL_MARGIN = 5e-9


def figures(options):
    waves, rows = load_rows(options.dir / "sim.dat", NAMES, options.stop, options.rows)
    check_signs(rows)
    for row in rows:
        print(f"  row at {row.sample_fall * 1e6:.3f} us: input {row.input_difference:+.4f} V, "
              f"held {row.hold_p:.4f} / {row.hold_n:.4f} V, common mode {row.common_mode:.4f} V")

    gain, intercept = fit_gain(rows)

    # settle on the row whose clock was held
    stretched = max(rows, key=lambda row: row.sample_fall - row.tx_rise)
    if stretched.sample_fall - stretched.tx_rise < STRETCHED:
        raise MeasurementError("no row with a stretched amplify phase")
    difference = waves["outp"] - waves["outn"]
    settle = settling_time(waves["time"], difference, stretched.tx_rise,
                           stretched.sample_fall - FINAL_MARGIN, SETTLING_BAND)

    level_error = worst(row.level_error() for row in rows)
    common_mode_error = worst(row.common_mode - COMMON_MODE for row in rows)
    return {
        "gain": gain,
        "pedestal_mv": intercept * 1e3,
        "settle_ns": settle * 1e9,
        "level_error_mv": abs(level_error) * 1e3,
        "output_cm_error_mv": abs(common_mode_error) * 1e3,
    }


if __name__ == "__main__":
    sys.exit(run(figures))

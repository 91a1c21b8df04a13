"""Wake time from SLEEP falling, and the first row's output common mode."""

import sys

from measure.cli import run
from measure.rows import LOGIC_THRESHOLD, check_signs, read_rows
from measure.waves import MeasurementError, crossings, load

NAMES = ["sleep", "az", "tx", "sample", "col", "hold_p", "hold_n"]
REFERENCE_ROW = 5
TOLERANCE = 1e-3


def wake_row(gains, reference=REFERENCE_ROW, tolerance=TOLERANCE):
    """Index of the first row from which every row up to the reference is within tolerance."""
    if len(gains) <= reference:
        raise MeasurementError(f"{len(gains)} rows, the reference is row {reference + 1}")
    target = gains[reference]
    first = reference
    for index in range(reference, -1, -1):
        if abs(gains[index] / target - 1) > tolerance:
            break
        first = index
    return first


def figures(options):
    waves = load(options.dir / "wake.dat", NAMES, options.stop)
    falls = crossings(waves["time"], waves["sleep"], LOGIC_THRESHOLD, rising=False)
    if falls.size != 1:
        raise MeasurementError(f"SLEEP fell {falls.size} times, expected once")
    sleep_fall = float(falls[0])

    rows = [row for row in read_rows(waves) if row.az_fall > sleep_fall]
    if len(rows) != options.rows:
        raise MeasurementError(f"{len(rows)} rows after SLEEP fell, expected {options.rows}")
    check_signs(rows)
    gains = [row.output_difference / row.input_difference for row in rows]
    for number, (row, gain) in enumerate(zip(rows, gains), 1):
        print(f"  row {number} at {(row.sample_fall - sleep_fall) * 1e6:.3f} us: gain {gain:.5f}, "
              f"common mode {row.common_mode:.4f} V")

    first = wake_row(gains)
    return {
        "wake_us": (rows[first].sample_fall - sleep_fall) * 1e6,
        "row1_cm_v": rows[0].common_mode,
    }


if __name__ == "__main__":
    sys.exit(run(figures))

"""Tests of the over-range bench's measurement."""

from pathlib import Path

import pytest

from measure import overrange
from measure.waves import MeasurementError
from signals import CYCLE, rows_waveform

BAND = [(0.75, 0.10)] * 8
AFTER = [(0.55, 0.55), (0.75, 0.45)]


class Options:
    def __init__(self, directory, stop, rows):
        self.dir = Path(directory)
        self.stop = stop
        self.rows = rows


def write_case(tmp_path, levels, shifts=(), **settings):
    """Write the rows, moving the held outputs of some rows by (row, shift_p, shift_n)."""
    wave, falls = rows_waveform(levels, **settings)
    for row, shift_p, shift_n in shifts:
        window = (wave.time >= falls[row]) & (wave.time < falls[row] + 2 * CYCLE)
        wave.columns["hold_p"][window] += shift_p
        wave.columns["hold_n"][window] += shift_n
    wave.write(tmp_path / "overrange.dat")
    return Options(tmp_path, wave.time[-1], rows=len(levels))


# figures of a known stage
def test_band_of_an_exact_stage(tmp_path):
    results = overrange.figures(write_case(tmp_path, BAND + AFTER))
    assert results["max_output_v"] == pytest.approx(0.6 + 0.65, abs=2e-3)
    assert results["band_input_v"] == pytest.approx(0.65, abs=1e-3)
    assert results["zero_row_difference_mv"] == pytest.approx(0, abs=0.05)
    assert results["zero_row_cm_error_mv"] == pytest.approx(0, abs=0.05)
    assert results["level_error_mv"] == pytest.approx(0, abs=0.1)


def test_half_gain_shows_in_the_rows_after(tmp_path):
    results = overrange.figures(write_case(tmp_path, BAND + AFTER, gain=1.0))
    assert results["max_output_v"] == pytest.approx(0.6 + 0.325, abs=2e-3)
    assert results["level_error_mv"] == pytest.approx(150, abs=2)


def test_zero_row_pedestal_and_common_mode(tmp_path):
    results = overrange.figures(write_case(tmp_path, BAND + AFTER, pedestal=0.0007,
                                           shifts=[(8, -0.004, -0.004)]))
    assert results["zero_row_difference_mv"] == pytest.approx(0.7, abs=0.05)
    assert results["zero_row_cm_error_mv"] == pytest.approx(4.0, abs=0.05)


# worst picks
@pytest.mark.parametrize("band", [BAND, [(0.10, 0.75)] * 8])
def test_highest_output_on_either_side(tmp_path, band):
    results = overrange.figures(write_case(tmp_path, band + AFTER))
    assert results["max_output_v"] == pytest.approx(1.25, abs=2e-3)


@pytest.mark.parametrize("shifts", [[(8, 0.007, 0.007), (9, -0.012, 0.0)],
                                    [(8, -0.012, 0.0), (9, 0.007, 0.007)]])
def test_level_error_worst_row_in_both_orders(tmp_path, shifts):
    results = overrange.figures(write_case(tmp_path, BAND + AFTER, shifts=shifts))
    assert results["level_error_mv"] == pytest.approx(12, abs=0.1)


# rejected inputs
def test_band_inside_the_range_fails(tmp_path):
    levels = BAND[:7] + [(0.75, 0.45)] + AFTER
    with pytest.raises(MeasurementError, match="not over"):
        overrange.figures(write_case(tmp_path, levels))


def test_missing_row_fails(tmp_path):
    options = write_case(tmp_path, BAND + AFTER)
    options.rows += 1
    with pytest.raises(MeasurementError, match="rows"):
        overrange.figures(options)


def test_no_row_after_the_band_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no row after"):
        overrange.figures(write_case(tmp_path, BAND))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no waveform"):
        overrange.figures(Options(tmp_path, 1e-6, rows=10))

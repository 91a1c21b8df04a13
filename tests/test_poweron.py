"""Tests of the power-on figures."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import poweron
from measure.waves import MeasurementError
from signals import HIGH, rows_waveform

CASES = Path(__file__).resolve().parent / "cases"
RELEASE = 200e-9
ROW_START = 300e-9


class Options:
    def __init__(self, directory, stop):
        self.dir = Path(directory)
        self.stop = stop


def poweron_case(tmp_path, common_a=0.6, common_b=0.6, bump=0.0, vt_peak=0.0, releases=1, stop=None):
    """One full-scale row in each stage after the reset, with a known output bump before it."""
    stage_a, _ = rows_waveform([(0.75, 0.45)], common_mode=common_a, start=ROW_START)
    stage_b, _ = rows_waveform([(0.75, 0.45)], common_mode=common_b, start=ROW_START)
    time = stage_a.time
    wave = stage_a
    for name in ["col", "outp", "outn", "hold_p", "hold_n"]:
        wave.set(f"{name}_a", stage_a.columns.pop(name))
        wave.set(f"{name}_b", stage_b.columns[name])

    # outputs at VCM, with one bump on OUTN of the second stage while the reset is held
    for name in ["outp_a", "outn_a", "outp_b", "outn_b"]:
        wave.columns[name][time < RELEASE] = 0.6
    wave.columns["outn_b"][(time > 150e-9) & (time < 155e-9)] = 0.6 + bump

    reset = np.where(time < RELEASE, 0.0, HIGH)
    if releases == 2:
        reset[(time > 250e-9) & (time < 260e-9)] = 0.0
    wave.set("rst_n", reset)
    for stage in ["a", "b"]:
        wave.set(f"vdd_{stage}", np.full_like(time, 3.3))
        wave.set(f"vddl_{stage}", np.full_like(time, 1.2))
        wave.set(f"hold_{stage}", np.zeros_like(time))
    for name in poweron.CURRENTS:
        wave.set(name, np.full_like(time, 1e-12))
    wave.columns["i_vt2_b"][(time > 160e-9) & (time < 162e-9)] = -vt_peak
    # the bench's own start, before its sources settle, does not count
    wave.columns["i_vt1_a"][time < 20e-9] = 1e-6
    wave.columns["outp_a"][time < 20e-9] = 1.0
    wave.write(tmp_path / "poweron.dat", stop=stop)
    return Options(tmp_path, time[-1])


def test_known_figures(tmp_path):
    results = poweron.figures(poweron_case(tmp_path, common_a=0.61, common_b=0.585, bump=0.1,
                                           vt_peak=2e-8))
    assert results["max_output_v"] == pytest.approx(0.7, abs=1e-6)
    assert results["vt_current_ua"] == pytest.approx(0.02, rel=1e-6)
    assert results["level_error_vdd_first_mv"] == pytest.approx(10, abs=0.5)
    assert results["level_error_vddl_first_mv"] == pytest.approx(15, abs=0.5)
    assert results["level_error_mv"] == pytest.approx(15, abs=0.5)


def test_worst_stage_in_both_orders(tmp_path):
    results = poweron.figures(poweron_case(tmp_path, common_a=0.585, common_b=0.61))
    assert results["level_error_vdd_first_mv"] == pytest.approx(15, abs=0.5)
    assert results["level_error_vddl_first_mv"] == pytest.approx(10, abs=0.5)
    assert results["level_error_mv"] == pytest.approx(15, abs=0.5)


def test_bench_start_does_not_count(tmp_path):
    results = poweron.figures(poweron_case(tmp_path))
    assert results["vt_current_ua"] == pytest.approx(1e-6, rel=1e-6)


def test_outputs_after_the_reset_do_not_count(tmp_path):
    # the full-scale row reaches 0.9 V once the reset is released
    results = poweron.figures(poweron_case(tmp_path))
    assert results["max_output_v"] == pytest.approx(0.6, abs=1e-6)


def test_two_reset_releases_fail(tmp_path):
    with pytest.raises(MeasurementError, match="rising RST_N"):
        poweron.figures(poweron_case(tmp_path, releases=2))


def test_run_without_its_row_fails(tmp_path):
    # the run ends before the row's SAMPLE falls
    poweron_case(tmp_path, stop=ROW_START + 200e-9)
    with pytest.raises(MeasurementError, match="rows after the reset"):
        poweron.figures(Options(tmp_path, ROW_START + 190e-9))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no waveform"):
        poweron.figures(Options(tmp_path, 1e-6))


def test_cut_off_run_fails(tmp_path):
    options = poweron_case(tmp_path)
    poweron_case(tmp_path, stop=options.stop / 2)
    with pytest.raises(MeasurementError, match="ends at"):
        poweron.figures(options)


def test_garbled_waveform_fails(tmp_path):
    shutil.copy(CASES / "garbled.dat", tmp_path / "poweron.dat")
    with pytest.raises(MeasurementError, match="unreadable|ragged|no column"):
        poweron.figures(Options(tmp_path, 2e-9))

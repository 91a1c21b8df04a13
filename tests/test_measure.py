"""Tests of the waveform measurements."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import pedestal, rows, sim, supply, testmode, wake
from measure.waves import MeasurementError, load
from signals import CYCLE, HIGH, Waveform, rows_waveform

CASES = Path(__file__).resolve().parent / "cases"
SIM_ROWS = [(0.35, 0.35), (0.75, 0.45), (0.55, 0.55), (0.65, 0.35), (0.55, 0.40), (0.75, 0.45)]


class Options:
    def __init__(self, directory, stop, rows=0):
        self.dir = Path(directory)
        self.stop = stop
        self.rows = rows


def sim_case(tmp_path, **settings):
    wave, _ = rows_waveform(SIM_ROWS, stretch_last=2e-6, **settings)
    wave.write(tmp_path / "sim.dat")
    return Options(tmp_path, wave.time[-1], rows=len(SIM_ROWS))


# sim bench figures
def test_sim_known_gain_and_pedestal(tmp_path):
    results = sim.figures(sim_case(tmp_path, gain=1.98, pedestal=0.003))
    assert results["gain"] == pytest.approx(1.98, abs=2e-3)
    assert results["pedestal_mv"] == pytest.approx(3.0, abs=0.3)


def test_sim_level_error_catches_half_gain(tmp_path):
    results = sim.figures(sim_case(tmp_path, gain=1.0))
    assert results["gain"] == pytest.approx(1.0, abs=2e-3)
    assert results["level_error_mv"] == pytest.approx(150, abs=2)


def test_sim_level_error_of_common_mode(tmp_path):
    results = sim.figures(sim_case(tmp_path, common_mode=0.62))
    assert results["level_error_mv"] == pytest.approx(20, abs=1)
    assert results["output_cm_error_mv"] == pytest.approx(20, abs=0.2)


def test_sim_common_mode_below(tmp_path):
    results = sim.figures(sim_case(tmp_path, common_mode=0.596))
    assert results["output_cm_error_mv"] == pytest.approx(4, abs=0.2)


def shift_held_row(wave, fall, shift):
    """Move both held outputs of the row whose SAMPLE falls at fall."""
    window = (wave.time >= fall) & (wave.time < fall + 2 * CYCLE)
    for name in ("hold_p", "hold_n"):
        wave.columns[name][window] += shift


def test_sim_common_mode_worst_row_in_both_orders(tmp_path):
    found = []
    for order in (SIM_ROWS, SIM_ROWS[::-1]):
        wave, falls = rows_waveform(order, stretch_last=2e-6)
        shift_held_row(wave, falls[1], 0.003)
        shift_held_row(wave, falls[3], -0.0045)
        wave.write(tmp_path / "sim.dat")
        found.append(sim.figures(Options(tmp_path, wave.time[-1], rows=len(order)))["output_cm_error_mv"])
    assert found == pytest.approx([4.5, 4.5], abs=0.05)


def test_sim_settling_time_of_known_tau(tmp_path):
    # 0.1% of a 0.6 V step from the sampled exponential of the case
    results = sim.figures(sim_case(tmp_path, tau=20e-9))
    tau_ns = -1 / np.log(1 - 1 / 20)
    assert results["settle_ns"] == pytest.approx(tau_ns * np.log(1000), abs=2)


def test_sim_rejects_swapped_sign(tmp_path):
    with pytest.raises(MeasurementError, match="opposite sign"):
        sim.figures(sim_case(tmp_path, gain=-2.0))


def test_sim_rejects_missing_row(tmp_path):
    options = sim_case(tmp_path)
    options.rows += 1
    with pytest.raises(MeasurementError, match="rows"):
        sim.figures(options)


# worst picks
@pytest.mark.parametrize("values, expected", [([0.001, -0.004], -0.004), ([-0.004, 0.001], -0.004),
                                              ([0.003, 0.002], 0.003), ([0.002, 0.003], 0.003)])
def test_worst_keeps_largest_magnitude_in_both_orders(values, expected):
    assert rows.worst(values) == expected


@pytest.mark.parametrize("hold_p, hold_n, expected", [(0.905, 0.299, 0.005), (0.899, 0.292, -0.008)])
def test_level_error_picks_worse_side(hold_p, hold_n, expected):
    row = rows.Row(0, 0, 0, 0.3, hold_p, hold_n)
    assert row.level_error() == pytest.approx(expected)


def test_sim_level_error_worst_row_in_both_orders(tmp_path):
    found = []
    for order in (SIM_ROWS, SIM_ROWS[::-1]):
        wave, _ = rows_waveform(order, stretch_last=2e-6, gain=1.9)
        wave.write(tmp_path / "sim.dat")
        found.append(sim.figures(Options(tmp_path, wave.time[-1], rows=len(order)))["level_error_mv"])
    assert found[0] == pytest.approx(found[1], abs=0.1)
    assert found[0] == pytest.approx(15, abs=0.5)


# wake figure
@pytest.mark.parametrize("gains, first", [([1.5, 1.99, 2.0, 2.0, 2.0, 2.0], 2),
                                          ([2.0, 2.0, 1.9, 2.0, 2.0, 2.0], 3),
                                          ([2.0, 2.0, 2.0, 2.0, 2.0, 2.0], 0),
                                          ([2.0, 2.0, 2.0, 2.0, 2.0, 2.1], 5)])
def test_wake_row_first_settled_row(gains, first):
    assert wake.wake_row(gains) == first


def test_wake_from_sleep_fall(tmp_path):
    wave, falls = rows_waveform([(0.75, 0.45)] * 6, sleep_fall=50e-9, start=700e-9)
    wave.write(tmp_path / "wake.dat")
    results = wake.figures(Options(tmp_path, wave.time[-1], rows=6))
    assert results["wake_us"] == pytest.approx((falls[0] - 50e-9) * 1e6, abs=1e-3)
    assert results["row1_cm_v"] == pytest.approx(0.6, abs=1e-3)


# pedestal figure
def pedestal_case(tmp_path, signal=0.55, value=0.0):
    wave, _ = rows_waveform([(0.55, 0.55), (0.55, signal)], pedestal=value)
    wave.write(tmp_path / "pedestal.dat")
    return Options(tmp_path, wave.time[-1], rows=2)


def test_pedestal_of_zero_row(tmp_path):
    results = pedestal.figures(pedestal_case(tmp_path, value=-0.0021))
    assert results["pedestal_mv"] == pytest.approx(-2.1, abs=0.05)
    assert results["column_step_mv"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("step", [0.0012, -0.0012])
def test_pedestal_takes_off_the_column_step(tmp_path, step):
    # the column's own step reaches the output at the gain of 2 and is not pedestal
    results = pedestal.figures(pedestal_case(tmp_path, signal=0.55 + step, value=0.0015))
    assert results["column_step_mv"] == pytest.approx(step * 1e3, abs=0.01)
    assert results["pedestal_mv"] == pytest.approx(1.5, abs=0.05)


def test_pedestal_rejects_a_row_that_is_not_zero(tmp_path):
    with pytest.raises(MeasurementError, match="not a zero input"):
        pedestal.figures(pedestal_case(tmp_path, signal=0.554))


# test mode figures
def mode_waveform(vt_gain, bus_start):
    length = 23 * CYCLE
    wave = Waveform(7 * length)
    time = wave.time
    bus = np.where(time < 7 * CYCLE, bus_start, 0.0)   # the start voltage until the first row
    for index, k in enumerate([0, 1, 2, 0, 1, 2]):
        row = index * length
        wave.pulse("az", row, row + 6 * CYCLE)
        wave.pulse("sample", row + 4 * CYCLE, row + 22 * CYCLE)
        if k:
            wave.pulse(f"tv{k}", row, row + 7 * CYCLE)
            step = vt_gain[k - 1] * (0.15 * k)
            bus[(time >= row + 7 * CYCLE) & (time < row + length)] = step
        else:
            wave.pulse("tv1", 0, 0)
            bus[(time >= row + 7 * CYCLE) & (time < row + length)] = 0.0
    wave.pulse("tv2", 0, 0)
    wave.pulse("pd", 0, 2 * CYCLE)
    wave.set("vt1", np.full_like(time, 0.15))
    wave.set("vt2", np.full_like(time, 0.30))
    wave.set("tbusp", 0.6 + bus / 2)
    wave.set("tbusn", 0.6 - bus / 2)
    # the outputs join the bus only in the rows; before that they sit on VCM
    joined = np.where(time >= 7 * CYCLE, bus, 0.0)
    wave.set("outp", 0.6 + joined / 2)
    wave.set("outn", 0.6 - joined / 2)
    return wave


def test_testmode_steps_and_worst_start(tmp_path):
    mode_waveform((1.02, 0.99), 0.0).write(tmp_path / "testmode_bus_low.dat")
    mode_waveform((0.97, 1.015), 1.32).write(tmp_path / "testmode_bus_high.dat")
    results = testmode.figures(Options(tmp_path, 7 * 23 * CYCLE))
    assert results["step1_error_pct"] == pytest.approx(-3.0, abs=0.05)
    assert results["step2_error_pct"] == pytest.approx(1.5, abs=0.05)
    assert results["max_output_v"] == pytest.approx(0.6 + 0.3 * 1.015 / 2)


def test_testmode_worst_start_in_both_orders(tmp_path):
    mode_waveform((0.97, 1.015), 0.0).write(tmp_path / "testmode_bus_low.dat")
    mode_waveform((1.02, 0.99), 1.32).write(tmp_path / "testmode_bus_high.dat")
    results = testmode.figures(Options(tmp_path, 7 * 23 * CYCLE))
    assert results["step1_error_pct"] == pytest.approx(-3.0, abs=0.05)
    assert results["step2_error_pct"] == pytest.approx(1.5, abs=0.05)


def test_testmode_highest_output_after_power_down(tmp_path):
    low = mode_waveform((1.0, 1.0), 0.0)
    high = mode_waveform((1.0, 1.0), 1.32)
    outp = high.columns["outp"].copy()
    outp[high.time < CYCLE] = 2.0                                   # power-on, before PD falls
    outp[(high.time > 3 * CYCLE) & (high.time < 4 * CYCLE)] = 1.25  # a bus dump after it
    high.set("outp", outp)
    low.write(tmp_path / "testmode_bus_low.dat")
    high.write(tmp_path / "testmode_bus_high.dat")
    results = testmode.figures(Options(tmp_path, 7 * 23 * CYCLE))
    assert results["max_output_v"] == pytest.approx(1.25)


def test_testmode_rejects_swapped_step(tmp_path):
    mode_waveform((-1.0, -1.0), 0.0).write(tmp_path / "testmode_bus_low.dat")
    mode_waveform((1.0, 1.0), 0.0).write(tmp_path / "testmode_bus_high.dat")
    with pytest.raises(MeasurementError, match="step"):
        testmode.figures(Options(tmp_path, 7 * 23 * CYCLE))


# broken inputs
def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no waveform"):
        sim.figures(Options(tmp_path, 1e-6, rows=6))


def test_truncated_waveform_fails(tmp_path):
    shutil.copy(CASES / "truncated.dat", tmp_path / "sim.dat")
    with pytest.raises(MeasurementError, match="ends at"):
        sim.figures(Options(tmp_path, 1e-6, rows=6))


def test_cut_off_run_fails(tmp_path):
    wave, _ = rows_waveform(SIM_ROWS, stretch_last=2e-6)
    wave.write(tmp_path / "sim.dat", stop=wave.time[-1] / 2)
    with pytest.raises(MeasurementError, match="ends at"):
        sim.figures(Options(tmp_path, wave.time[-1], rows=6))


def test_garbled_waveform_fails(tmp_path):
    shutil.copy(CASES / "garbled.dat", tmp_path / "sim.dat")
    with pytest.raises(MeasurementError, match="unreadable|ragged"):
        load(tmp_path / "sim.dat", ["col"], 2e-9)


def test_missing_column_fails(tmp_path):
    shutil.copy(CASES / "truncated.dat", tmp_path / "sim.dat")
    with pytest.raises(MeasurementError, match="no column"):
        load(tmp_path / "sim.dat", ["sleep"], 2e-9)


def test_script_exit_status_on_failure(tmp_path):
    from measure.cli import run
    assert run(sim.figures, ["--dir", str(tmp_path), "--stop", "1e-6", "--rows", "6"]) == 1


# supply figures
def supply_waveform(i_vdd, i_vddl, stop=1e-6):
    wave = Waveform(stop)
    wave.set("vdd", np.full_like(wave.time, 3.3))
    wave.set("vddl", np.full_like(wave.time, 1.2))
    # ngspice gives a source's current negative when the source delivers it
    wave.set("i_vdd", np.full_like(wave.time, -i_vdd))
    wave.set("i_vddl", np.full_like(wave.time, -i_vddl))
    wave.pulse("sample", 0.2e-6, 0.4e-6)
    wave.pulse("sample", 0.6e-6, 0.8e-6)
    return wave


def test_sleep_current_of_both_rails(tmp_path):
    supply_waveform(0.3e-6, 1.1e-6).write(tmp_path / "sleep.dat")
    results = supply.sleep_current(Options(tmp_path, 1e-6))
    assert results["supply_ua"] == pytest.approx(1.4)


def test_active_power_over_one_row(tmp_path):
    supply_waveform(80e-6, 20e-6).write(tmp_path / "power.dat")
    results = supply.active_power(Options(tmp_path, 1e-6))
    assert results["active_mw"] == pytest.approx(3.3 * 0.08 + 1.2 * 0.02)


def test_active_power_needs_a_whole_row(tmp_path):
    wave = supply_waveform(80e-6, 20e-6)
    wave.write(tmp_path / "power.dat", stop=0.5e-6)
    with pytest.raises(MeasurementError):
        supply.active_power(Options(tmp_path, 0.5e-6))

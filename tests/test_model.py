"""Tests of the stage model and its fit."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import bench, records, spice, stage
from model.fit import Parameters, from_logs

CASES = Path(__file__).resolve().parent / "cases" / "model"
BLOCK_LOGS = ("core", "amplifier", "drive", "loop")


def read_logs(directory=CASES):
    return {name: (Path(directory) / f"{name}.log").read_text() for name in BLOCK_LOGS}


def flat_parameters(gain=1000.0, steps=(0.0, 0.0, 0.0), feedback=0.0):
    """Cs 1 pF, Cf 0.5 pF, Ct 0.5 pF, 3 pF more on the node, a flat open-loop gain."""
    return Parameters(
        cs=1e-12, cf=0.5e-12, ct=0.5e-12, core_parasitic=0.0, input_capacitance=3e-12,
        levels=[0.0, 0.65], open_loop_gains=[gain, gain], feedback_capacitances=[feedback, feedback],
        hold_outputs=[0.0, 0.3, 0.6], hold_steps=list(steps),
        unity_hz=10e6, loop_gain=gain / 10, phase_margin=80.0, slew_current=10e-6,
        transconductance=250e-6, offset=0.0, charge_p=0.0, charge_n=0.0)


# equations
def test_feedback_factor_known():
    print("feedback factor of Cf over a 5 pF node")
    assert stage.feedback_factor(1e-12, 0.5e-12, 0.5e-12, 0.0, 3e-12) == pytest.approx(0.1)
    assert stage.feedback_factor(1e-12, 0.5e-12, 0.5e-12, 0.0, 3e-12, 0.5e-12) == pytest.approx(0.2)


def test_closed_loop_gain_known():
    print("closed-loop gain with A beta of 100")
    assert stage.closed_loop_gain(1e-12, 0.5e-12, 1000.0, 0.1) == pytest.approx(2 / 1.01, rel=1e-9)
    assert stage.closed_loop_gain(1e-12, 0.5e-12, 1000.0, 0.1, 0.5e-12) == pytest.approx(1 / 1.01, rel=1e-9)


def test_closed_loop_gain_rejects_negative_gain():
    with pytest.raises(ValueError):
        stage.closed_loop_gain(1e-12, 0.5e-12, -1000.0, 0.1)


def test_settling_linear_and_slewing():
    print("settling of a small and a large step")
    tau = 1 / (2 * math.pi * 10e6)
    linear = 10e-6 / (250e-6 * 0.2)
    assert linear == pytest.approx(0.2)
    assert stage.settling_time(0.1, 10e6, 10e-6, 250e-6, 0.2) == pytest.approx(tau * math.log(1000))
    large = 0.2 / (0.2 / tau) + tau * math.log(0.2 / 0.4e-3)
    assert stage.settling_time(0.4, 10e6, 10e-6, 250e-6, 0.2) == pytest.approx(large)
    assert stage.settling_time(0.4, 10e6, 10e-6, 250e-6, 0.2) > stage.settling_time(0.2, 10e6, 10e-6, 250e-6, 0.2)


def test_pedestal_sign():
    print("pedestal from the offset and the charge on each summing node")
    assert stage.pedestal(1e-3, 0.0, 0.5e-15, 0.5e-12) == pytest.approx(0.0, abs=1e-12)
    assert stage.pedestal(0.0, 0.5e-15, 0.0, 0.5e-12) == pytest.approx(1e-3)


def test_transfer_with_flat_gain_is_a_line():
    print("transfer with a flat open-loop gain")
    parameters = flat_parameters()
    inputs = np.linspace(0, 0.3, 7)
    expected = inputs * 1e-12 / (0.5e-12 + 5e-12 / 1000)
    assert parameters.amplifier_outputs(inputs) == pytest.approx(expected, abs=1e-9)
    assert bench.linearity(parameters) == pytest.approx(0.0, abs=1e-9)


def test_transfer_gain_drops_where_open_loop_gain_drops():
    print("transfer with the open-loop gain falling along the output")
    parameters = flat_parameters()
    parameters.open_loop_gains = [1000.0, 100.0]
    assert parameters.gain_at(0.6) < parameters.gain_at(0.0) * 0.97
    assert bench.linearity(parameters) > 1e-3


def test_hold_step_moves_the_gain():
    print("a hold step of 0.3% of the output")
    parameters = flat_parameters(steps=(0.0, 0.9e-3, 1.8e-3))
    inputs = np.array([0.15, 0.3])
    plain = flat_parameters()
    assert bench.model_gain(parameters, inputs) == pytest.approx(bench.model_gain(plain, inputs) * 1.003, rel=1e-6)


def test_linearity_of_a_quadratic_hold_step():
    print("a quadratic hold step of 10 mV/V^2")
    parameters = flat_parameters(steps=(0.0, 0.01 * 0.3 ** 2, 0.01 * 0.6 ** 2))
    assert bench.linearity(parameters) == pytest.approx(0.01 * 0.36 / 6, rel=0.05)


def test_model_gain_needs_a_span():
    with pytest.raises(bench.MeasurementError):
        bench.model_gain(flat_parameters(), [0.3, 0.31])


# fit from block logs
def test_fit_from_logs():
    print("fit from the typical corner's block logs")
    parameters = from_logs(read_logs(), 3.3)
    assert parameters.cs / parameters.cf == pytest.approx(2.0, abs=1e-3)
    assert parameters.input_capacitance == pytest.approx(772.6e-15, rel=1e-3)
    assert parameters.beta == pytest.approx(0.179, abs=1e-3)
    assert parameters.open_loop_gains[0] == pytest.approx(4024.49)
    assert parameters.hold_gain_error == pytest.approx(3.09e-3, rel=0.01)
    assert 1.99 < parameters.gain_at(0.3) < 2.0


def test_fit_rejects_garbled_value(tmp_path):
    for name in BLOCK_LOGS:
        shutil.copy(CASES / f"{name}.log", tmp_path)
    log = tmp_path / "amplifier.log"
    log.write_text(log.read_text().replace("gain3 3843.71", "gain3 nan"))
    with pytest.raises(spice.SimulationError):
        from_logs(read_logs(tmp_path), 3.3)


def test_fit_rejects_missing_value(tmp_path):
    for name in BLOCK_LOGS:
        shutil.copy(CASES / f"{name}.log", tmp_path)
    log = tmp_path / "loop.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("hold")))
    with pytest.raises(spice.SimulationError):
        from_logs(read_logs(tmp_path), 3.3)


def test_fit_rejects_unswitched_shifter(tmp_path):
    logs = read_logs()
    logs["core"] = logs["core"].replace("az_b 3.3", "az_b 1.2")
    with pytest.raises(spice.SimulationError):
        from_logs(logs, 3.3)


def test_parameters_round_trip(tmp_path):
    parameters = from_logs(read_logs(), 3.3)
    parameters.save(tmp_path / "parameters.json")
    assert Parameters.load(tmp_path / "parameters.json") == parameters
    with pytest.raises(spice.SimulationError):
        Parameters.load(tmp_path / "missing.json")
    (tmp_path / "garbled.json").write_text('{"cs": 1e-12')
    with pytest.raises(spice.SimulationError):
        Parameters.load(tmp_path / "garbled.json")


def test_bench_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1


def test_deck_drops_cell_includes():
    text = spice.deck("benches/model_stage.sp", "/run/header.spice", "/run/cells.spice")
    assert text.splitlines()[1] == ".include /run/header.spice"
    assert "build/amplifier.spice" not in text
    assert "sg13g2_stdcell.spice" not in text
    assert ".subckt firn_hold_stage" in text
    assert "$ROOT" not in text


# records
def fake_run(out, corner, gain_error=0.01):
    folder = Path(out) / "spec" / "model" / corner
    folder.mkdir(parents=True)
    from_logs(read_logs(), 3.3).save(folder / "parameters.json")
    (folder / "command.log").write_text(
        "model bench: core blocks\nmodel_gain = 2.0008\ntransistor_gain = 2.0009\n"
        f"gain_error_pct = {gain_error}\n")
    return folder


def test_records_of_four_corners(tmp_path):
    print("records from four corner runs")
    for corner in records.CI_CORNERS:
        fake_run(tmp_path / "runs", corner)
    records.corner_records(tmp_path / "runs", tmp_path, "every analog leaf extracted")
    agreement = (tmp_path / "model_agreement.csv").read_text().splitlines()
    assert agreement[0].startswith("# Generated by make model-records")
    assert agreement[1].endswith("signoff/firn_hold.toml model), every analog leaf extracted.")
    assert "corner,model_gain,transistor_gain,gain_error_pct" in agreement
    assert agreement[-1] == "fast,2.000800,2.000900,0.0100"
    transfer = (tmp_path / "model_transfer_slow.csv").read_text().splitlines()
    last = transfer[-1].split(",")
    assert float(last[1]) - float(transfer[4].split(",")[1]) == pytest.approx(0.6, abs=1e-4)


def test_records_need_every_corner(tmp_path):
    for corner in ("typical", "slow", "fast"):
        fake_run(tmp_path / "runs", corner)
    with pytest.raises(spice.SimulationError):
        records.corner_records(tmp_path / "runs", tmp_path)


def test_records_need_the_agreement_figures(tmp_path):
    for corner in records.CI_CORNERS:
        folder = fake_run(tmp_path / "runs", corner)
    (folder / "command.log").write_text("model_gain = 2.0008\n")
    with pytest.raises(spice.SimulationError):
        records.corner_records(tmp_path / "runs", tmp_path)


def test_records_of_no_runs(tmp_path):
    assert records.main(["show", str(tmp_path)]) == 1


def test_temperature_records(tmp_path):
    print("gain against temperature from runs named by signoff's --at")
    for corner in ("fast", "typical"):
        for temp in ("-20.0", "85.0"):
            fake_run(tmp_path / "runs", f"{corner}_temp_{temp}")
    records.temperature_records(tmp_path / "runs", tmp_path)
    lines = (tmp_path / "model_gain_temperature.csv").read_text().splitlines()
    assert lines[3] == "corner,temp_c,gain"
    assert [line.split(",")[:2] for line in lines[4:]] == [
        ["typical", "-20"], ["typical", "85"], ["fast", "-20"], ["fast", "85"]]
    assert 1.99 < float(lines[4].split(",")[2]) < 2.01


def test_temperature_records_reject_other_runs(tmp_path):
    fake_run(tmp_path / "runs", "slow_hot")
    with pytest.raises(spice.SimulationError):
        records.temperature_records(tmp_path / "runs", tmp_path)


def test_failed_operating_point_fails_the_run(tmp_path, monkeypatch):
    print("a block deck whose operating point failed")
    template = tmp_path / "failing.sp"
    template.write_text("failing deck\n.control\necho Warning: source stepping failed\n"
                        "echo capacitance cs_n 1e-12\nquit 0\n.endc\n.end\n")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(spice.SimulationError, match="source stepping failed"):
        spice.run("failing.sp", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "failing")

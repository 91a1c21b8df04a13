"""Tests of the datasheet generator."""

import math
import shutil
import sys
from pathlib import Path

import pytest

from signals import rows_waveform

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
SIM_ROWS = [(0.35, 0.35), (0.75, 0.45), (0.55, 0.55), (0.65, 0.35), (0.55, 0.40), (0.75, 0.45)]


def case_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run)
    return run


def config():
    return datasheet.read_config(CASE / "config.toml", ROOT)


def read(run):
    return {row.name: row for row in datasheet.read_results(run, config())}


# results table
def test_results_table_read(tmp_path):
    rows = read(case_run(tmp_path))
    print(f"read rows {', '.join(rows)}")
    assert list(rows) == ["gain", "pedestal", "settling", "startup", "model_agreement", "linearity"]

    gain = rows["gain"]
    assert (gain.worst, gain.where, gain.unit, gain.status) == ("1.9812", "slow", "V/V", "met")
    assert gain.limit == "at least 1.97, at most 2.03"
    assert [value["value"] for value in gain.values] == [2.0021, 1.9812]
    assert gain.netlist == "extracted sampling_core"

    startup = rows["startup"]
    assert startup.about == "bias start-up, |VDD| ramp to 1%"
    assert startup.status == "missed"
    assert startup.netlist == "schematic"

    pedestal = rows["pedestal"]
    assert pedestal.where == "typical, 3sigma of 30 samples"
    assert [value["value"] for value in pedestal.values] == pytest.approx([-1.39911, 1.68790], abs=1e-5)

    assert rows["model_agreement"].status == "not measured"
    assert rows["model_agreement"].values == []
    assert rows["linearity"].stretch and not rows["gain"].stretch


def add_extracted_leaf(run, bench, leaf, corners, extractor="Magic"):
    for corner in corners:
        cells = run / "spec" / bench / corner / "cells.spice"
        cells.parent.mkdir(parents=True, exist_ok=True)
        text = cells.read_text() if cells.exists() else ""
        cells.write_text(text + f"* {leaf}, extracted by {extractor}\n.subckt {leaf} A B\n.ends\n")


def test_netlist_names_every_extracted_leaf(tmp_path):
    run = case_run(tmp_path)
    add_extracted_leaf(run, "sim", "amplifier", ["typical"], "the project")
    add_extracted_leaf(run, "sim", "level_shifter", ["typical"])
    netlist = datasheet.bench_netlist(run, "sim", "schematic")
    assert netlist == "extracted sampling_core amplifier level_shifter"
    assert datasheet.netlist_words(netlist) == "schematic, sampling_core, amplifier and level_shifter extracted"
    assert datasheet.netlist_words("extracted sampling_core") == "schematic, sampling_core extracted"
    every = "extracted " + " ".join(datasheet.DRAWN_LEAVES)
    assert datasheet.netlist_words(every) == "every analog leaf extracted"


def test_netlist_extracted_in_some_runs_only_fails(tmp_path):
    run = case_run(tmp_path)
    shutil.copytree(run / "spec" / "sim" / "typical", run / "spec" / "sim" / "fast")
    add_extracted_leaf(run, "sim", "amplifier", ["fast"])
    with pytest.raises(DatasheetError, match="amplifier is extracted in some runs"):
        datasheet.bench_netlist(run, "sim", "schematic")


def test_results_show_every_corner(tmp_path):
    rows = read(case_run(tmp_path))
    assert datasheet.corner_figures(rows["gain"], ["typical", "slow"]) == "typical 2.0021<br>slow 1.9812"
    assert datasheet.corner_figures(rows["gain"], ["slow", "typical"]) == "slow 1.9812<br>typical 2.0021"
    assert datasheet.corner_figures(rows["pedestal"], ["typical"]) == \
        "typical, 3sigma of 30 samples: -1.3991 and 1.6879"


@pytest.mark.parametrize("name, old, new, message", [
    ("values.csv", "1.9812,V/V", "1.98x12,V/V", "not a number"),
    ("values.csv", "settling,typical,31.0,ns,schematic", "settling,typical,31.0", "3 fields"),
    ("values.csv", "gain,slow,1.9812", "gain,slow,1.9912", "worst 1.9812 of row gain"),
    ("table.md", "closed-loop differential gain", "open-loop gain", "is not row gain"),
    ("table.md", "missed on the schematic", "skipped", "unknown status"),
])
def test_garbled_run_fails(tmp_path, name, old, new, message):
    run = case_run(tmp_path)
    path = run / "spec" / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(DatasheetError, match=message):
        read(run)


def test_missing_values_fail(tmp_path):
    run = case_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="no values file"):
        read(run)


def test_pedestal_record_known_answer():
    summary = datasheet.pedestal_summary(datasheet.read_record(CASE / "records", "pedestal"))
    assert summary["samples"] == 4
    assert summary["mean"] == pytest.approx(0.0)
    assert summary["figure"] == pytest.approx(3 * (2.5 / 3) ** 0.5)


def test_record_with_wrong_columns_fails(tmp_path):
    shutil.copytree(CASE / "records", tmp_path / "records")
    record = tmp_path / "records" / "model_settling.csv"
    record.write_text(record.read_text().replace("step_v,settle_ns", "step,settle_ns"))
    with pytest.raises(DatasheetError, match="columns are"):
        datasheet.read_record(tmp_path / "records", "settling")


def test_record_names_its_target():
    assert datasheet.read_record(CASE / "records", "temperature").target() == "make model-temperature"


def test_record_without_its_target_fails(tmp_path):
    shutil.copytree(CASE / "records", tmp_path / "records")
    record = tmp_path / "records" / "model_settling.csv"
    record.write_text(record.read_text().replace("make model-records", "the model"))
    with pytest.raises(DatasheetError, match="make target"):
        datasheet.read_record(tmp_path / "records", "settling").target()


def test_missing_record_fails(tmp_path):
    with pytest.raises(DatasheetError, match="record missing"):
        datasheet.read_record(tmp_path, "agreement")


def test_equations_read_from_docstrings():
    equations = datasheet.read_equations(CASE / "stage.py")
    assert [name for name, _, _ in equations] == datasheet.MODEL_FUNCTIONS
    name, equation, terms = equations[1]
    assert equation == "G = Cs/Cf / (1 + 1/(A*beta))"
    assert terms == "A is the open-loop gain."


def test_missing_docstring_fails(tmp_path):
    source = tmp_path / "stage.py"
    source.write_text((CASE / "stage.py").read_text().replace('"""Vped = 2 * dQ / Cf', '"""'))
    with pytest.raises(DatasheetError, match="pedestal"):
        datasheet.read_equations(source)


# whole datasheet
def whole(tmp_path, **changes):
    run = case_run(tmp_path)
    wave, _ = rows_waveform(SIM_ROWS, stretch_last=2e-6)
    wave.write(run / "spec" / "sim" / "typical" / "sim.dat")
    arguments = {
        "config": CASE / "config.toml", "pending": CASE / "pending", "records": CASE / "records",
        "model": CASE / "stage.py", "layouts": ROOT / "doc",
        "out": tmp_path / "doc",
    }
    arguments.update(changes)
    options = [str(run)] + [f"--{key}={value}" for key, value in arguments.items()]
    return datasheet.main(options), tmp_path / "doc"


def test_whole_datasheet(tmp_path):
    status, out = whole(tmp_path)
    assert status == 0
    text = (out / "datasheet.md").read_text()
    assert text.startswith("<!-- Generated by make datasheet (doc/datasheet.py)")
    assert "| bias start-up, \\|VDD\\| ramp to 1% (`startup`) |" in text
    assert "start-up is slow at the slow corner in this case" in text
    assert "G = Cs/Cf / (1 + 1/(A*beta))" in text
    assert "2.739 mV at typical" in text
    assert "+0.192 % at slow" in text
    for name in ["settling", "pedestal_mc", "transfer_slow", "gain_temperature", "settling_step"]:
        picture = out / "datasheet" / f"{name}.png"
        assert 0 < picture.stat().st_size < datasheet.LARGEST_PNG
        assert f"datasheet/{name}.png" in text


def test_settling_curve_known_answer(tmp_path):
    run = case_run(tmp_path)
    wave, _ = rows_waveform(SIM_ROWS, stretch_last=2e-6, tau=10e-9)
    wave.write(run / "spec" / "sim" / "typical" / "sim.dat")
    curve, = datasheet.settling_curves(run, ["typical"], 5.7e-6)

    # the case's 1 ns Euler steps give tau = 9.49 ns, and 0.6 V into 0.6 mV takes tau * ln(1000)
    tau = -1 / math.log(1 - 0.1)
    assert curve["settle_ns"] == pytest.approx(tau * math.log(1000), abs=1.5)
    assert curve["final"] == pytest.approx(0.6, abs=1e-3)


def test_missing_waveform_fails_the_datasheet(tmp_path):
    run = case_run(tmp_path)
    with pytest.raises(DatasheetError, match="no waveform file"):
        datasheet.settling_curves(run, ["typical"], 5.7e-6)


def test_missing_model_fails_the_datasheet(tmp_path, capsys):
    status, out = whole(tmp_path, model=tmp_path / "nomodel.py")
    assert status == 1
    assert "model source missing" in capsys.readouterr().err
    assert not (out / "datasheet.md").exists()
    assert not (out / "datasheet").exists()


# open items
def test_open_items_of_every_kind(tmp_path):
    rows = list(read(case_run(tmp_path)).values())
    pending = [("case:spec:startup", "slow start"), ("case:faults:wide_slip", "patched leaf is drawn"),
               ("report", "not built")]
    records = datasheet.read_records(CASE / "records")
    text = datasheet.render_open(rows, pending, records)
    assert "| bias start-up, |VDD| ramp to 1% (`startup`) |" in text.replace("\\|", "|")
    assert "| `wide_slip` | patched leaf is drawn |" in text
    assert "| `report` | not built |" in text


def test_unknown_pending_key_fails(tmp_path):
    rows = list(read(case_run(tmp_path)).values())
    records = datasheet.read_records(CASE / "records")
    with pytest.raises(DatasheetError, match="not understood"):
        datasheet.render_open(rows, [("case:lvs:cell:extra", "why")], records)

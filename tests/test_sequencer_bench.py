"""Tests of the sequencer bench's counts."""

from pathlib import Path

import pytest

from measure import sequencer
from measure.waves import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# sequencer bench counts
def test_sequencer_sums_every_run():
    runs = [("pass", case("sequencer_pass.log"), 0),
            ("fault", case("sequencer_fault.log"), 1),
            ("fault again", case("sequencer_fault.log"), 1),
            ("reset", case("sequencer_reset_pass.log"), 0)]
    assert sequencer.figures(runs) == {"failures": 104, "unknown_outputs": 0}


def test_sequencer_counts_unknown_outputs():
    text = case("sequencer_reset_pass.log").replace("unknown_outputs = 0", "unknown_outputs = 3")
    text = text.replace("sequencer_reset_tb: PASSED", "FATAL: tb/x.sv:1: sequencer_reset_tb: FAILED")
    assert sequencer.figures([("reset", text, 1)]) == {"failures": 0, "unknown_outputs": 3}


def test_sequencer_rejects_a_verdict_against_its_exit():
    with pytest.raises(MeasurementError, match="exit status"):
        sequencer.figures([("pass", case("sequencer_pass.log"), 1)])
    with pytest.raises(MeasurementError, match="exit status"):
        sequencer.figures([("fault", case("sequencer_fault.log"), 0)])


def test_sequencer_rejects_a_truncated_log():
    lines = case("sequencer_pass.log").splitlines()
    truncated = "\n".join(line for line in lines if "PASSED" not in line)
    with pytest.raises(MeasurementError, match="verdict"):
        sequencer.figures([("pass", truncated, 0)])
    with pytest.raises(MeasurementError, match="no failures"):
        sequencer.figures([("pass", "\n".join(lines[:10]), 0)])


def test_sequencer_rejects_a_garbled_count():
    text = case("sequencer_pass.log").replace("failures = 0", "failures = -1")
    with pytest.raises(MeasurementError, match="unreadable"):
        sequencer.figures([("pass", text, 0)])
    text = case("sequencer_pass.log") + "failures = 0\n"
    with pytest.raises(MeasurementError, match="twice"):
        sequencer.figures([("pass", text, 0)])


def test_sequencer_needs_a_run():
    with pytest.raises(MeasurementError):
        sequencer.figures([])


def test_sequencer_fails_on_a_failed_tool(tmp_path):
    with pytest.raises(MeasurementError, match="status 1"):
        sequencer.tool(["false"], tmp_path / "false.log", "a failing step")


def test_sequencer_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert sequencer.main(["--dir", str(tmp_path)]) == 1
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert sequencer.main(["--dir", str(tmp_path)]) == 1


def test_sequencer_fails_on_a_missing_routed_netlist(tmp_path):
    assert sequencer.main(["--dir", str(tmp_path), "--routed", str(tmp_path / "none.v")]) == 1

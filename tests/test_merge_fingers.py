"""Tests of the finger merge."""

import importlib.util
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASES = ROOT / "tests" / "cases" / "merge"

specification = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(specification)
specification.loader.exec_module(merge_fingers)


def run(case, tmp_path, *options):
    source = case if isinstance(case, Path) else CASES / case
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), *options, str(source), str(target)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result, target


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] == "X" and fields[5].startswith("sg13_"):
            params = {}
            for field in fields[6:]:
                key, value = field.split("=")
                number = merge_fingers.parse_number(value)
                params[key] = number[0] if number else value
            found[fields[0]] = {"nodes": fields[1:5], "model": fields[5], **params}
    return found


def assert_exactly(value, expected):
    assert value == Decimal(expected), f"{value} is not {expected}"


def test_eight_fingers_become_one_device(tmp_path):
    result, target = run("eight_fingers.spice", tmp_path)
    assert result.returncode == 0
    assert "8 MOS devices in, 1 out, 6 capacitors kept" in result.stdout
    merged = devices(target)
    assert list(merged) == ["X0"]
    device = merged["X0"]
    assert device["nodes"] == ["DP", "GP", "SP", "BP"]
    assert device["model"] == "sg13_hv_pmos"
    assert_exactly(device["w"], "75.04e-6")
    assert_exactly(device["ng"], "8")
    assert_exactly(device["l"], "0.8e-6")
    assert_exactly(device["ad"], "17.0716e-12")
    assert_exactly(device["as"], "14.2576e-12")
    assert_exactly(device["pd"], "97.44e-6")
    assert_exactly(device["ps"], "78.08e-6")
    assert device["pre_layout"] == 0


def test_a_turned_finger_gives_its_source_side_to_the_drain(tmp_path):
    result, target = run("swapped.spice", tmp_path)
    assert result.returncode == 0
    device = devices(target)["X0"]
    assert device["nodes"] == ["D", "G", "S", "B"]
    assert_exactly(device["w"], "12.8e-6")
    assert_exactly(device["ng"], "2")
    assert_exactly(device["ad"], "8e-12")
    assert_exactly(device["as"], "7e-12")
    assert_exactly(device["pd"], "16e-6")
    assert_exactly(device["ps"], "15e-6")


def test_devices_that_differ_stay_apart(tmp_path):
    result, target = run("not_parallel.spice", tmp_path)
    assert result.returncode == 0
    assert "6 MOS devices in, 6 out" in result.stdout
    assert target.read_text() == (CASES / "not_parallel.spice").read_text()


def test_everything_but_the_fingers_passes_in_order(tmp_path):
    result, target = run("eight_fingers.spice", tmp_path)
    assert result.returncode == 0

    def others(path):
        return [line for line in path.read_text().splitlines() if not line.startswith("X")]

    assert others(target) == others(CASES / "eight_fingers.spice")
    lines = target.read_text().splitlines()
    assert lines[2].startswith("X0 ") and lines[3].startswith("Cw0 ")


def test_continued_lines_and_units(tmp_path):
    result, target = run("continuation.spice", tmp_path)
    assert result.returncode == 0
    text = target.read_text()
    assert ".subckt cont D G S\n+ B\n" in text
    assert "* inside a continued line" in text and "* between the two fingers" in text
    assert "C1 D B 2.5e-15" in text
    device = devices(target)["X0"]
    assert_exactly(device["w"], "4.5e-6")
    assert_exactly(device["ng"], "3")
    assert_exactly(device["l"], "130e-9")
    assert_exactly(device["as"], "1.5e-12")
    assert_exactly(device["ad"], "1.8e-12")
    assert_exactly(device["ps"], "6e-6")
    assert_exactly(device["pd"], "6.6e-6")


def test_a_finger_without_areas_gets_the_kit_values(tmp_path):
    # The kit computes as = ad = w z1 and ps = pd = 2 (w + z1) for one finger.
    result, target = run("kit_junctions.spice", tmp_path)
    assert result.returncode == 0
    device = devices(target)["X0"]
    assert_exactly(device["w"], "4e-6")
    assert_exactly(device["as"], "1.68e-12")
    assert_exactly(device["ad"], "1.68e-12")
    assert_exactly(device["ps"], "7.68e-6")
    assert_exactly(device["pd"], "7.68e-6")


def test_the_multiplier_form_repeats_one_finger(tmp_path):
    result, target = run("eight_fingers.spice", tmp_path, "--multiplier")
    assert result.returncode == 0
    device = devices(target)["X0"]
    assert_exactly(device["w"], "9.38e-6")
    assert_exactly(device["m"], "8")
    assert "ng" not in device
    assert_exactly(device["ad"], "2.13395e-12")
    assert_exactly(device["as"], "1.7822e-12")
    assert_exactly(device["pd"], "12.18e-6")
    assert_exactly(device["ps"], "9.76e-6")


def test_numbers_read_with_their_suffix():
    assert merge_fingers.parse_number("9.38u") == (Decimal("9.38e-6"), "u")
    assert merge_fingers.parse_number("2MEG")[0] == Decimal("2e6")
    assert merge_fingers.parse_number("3m")[0] == Decimal("3e-3")
    assert merge_fingers.parse_number("1.05879e-15")[0] == Decimal("1.05879e-15")
    assert merge_fingers.parse_number("6.7.8u") is None
    assert merge_fingers.format_number(Decimal("75.04e-6"), "u") == "75.04u"


@pytest.mark.parametrize("case, message", [
    ("missing.spice", "missing.spice: no such file"),
    ("empty.spice", "empty.spice: file is empty"),
    ("truncated.spice", "truncated.spice:6: no .ends"),
    ("garbled.spice", "garbled.spice:4: cannot read pd=6.7.8u"),
    ("three_terminals.spice", "three_terminals.spice:3: sg13_hv_nmos needs 4 terminals"),
    ("no_subckt.spice", "no_subckt.spice: no .subckt"),
])
def test_bad_input_fails_and_writes_nothing(tmp_path, case, message):
    result, target = run(case, tmp_path)
    assert result.returncode == 1
    assert message in result.stderr
    assert not target.exists()
    assert not list(tmp_path.iterdir())


def test_a_failed_merge_keeps_the_old_output(tmp_path):
    target = tmp_path / "merged.spice"
    target.write_text("old\n")
    result, _ = run("garbled.spice", tmp_path)
    assert result.returncode == 1
    assert target.read_text() == "old\n"


def test_floating_nodes_are_dropped_only_when_asked(tmp_path):
    result, target = run("resistor_bodies.spice", tmp_path, "--drop-floating")
    assert result.returncode == 0
    assert "3 floating nodes dropped with 5 capacitors" in result.stdout
    lines = target.read_text().splitlines()
    names = [line.split()[0] for line in lines if line and not line.startswith((".", "*"))]
    assert names == ["X0", "X1", "X2", "C4"]

    result, target = run("resistor_bodies.spice", tmp_path)
    assert result.returncode == 0
    assert "floating nodes dropped" not in result.stdout
    assert "Rfloat1 body_1 0 1e15" in target.read_text()

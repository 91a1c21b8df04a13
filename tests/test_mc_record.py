"""Tests of the mismatch record."""

import pytest

from measure import mc_record


def make_run(root, figures):
    for number, lines in figures.items():
        folder = root / "spec" / "pedestal" / f"typical_sample_{number}"
        folder.mkdir(parents=True)
        if lines is not None:
            (folder / "post.log").write_text(lines)
    return root


def test_record_reads_every_sample_in_order(tmp_path):
    run = make_run(tmp_path / "run", {
        2: "column step -0.020 mV\npedestal_mv = -1.5\ncolumn_step_mv = -0.02\n",
        1: "pedestal_mv = 2.25\ncolumn_step_mv = 0.1\n",
        3: "pedestal_mv = 0.5\ncolumn_step_mv = 0\n",
    })
    output = tmp_path / "records" / "record.csv"
    assert mc_record.main([str(run), str(output), "--samples", "3"]) == 0
    lines = [line for line in output.read_text().splitlines() if not line.startswith("#")]
    assert lines == ["sample,pedestal_mv,column_step_mv", "1,2.25000,0.10000",
                     "2,-1.50000,-0.02000", "3,0.50000,0.00000"]
    assert "|mean| + 3 sigma 6." in output.read_text()


def test_record_names_its_corner_and_netlists(tmp_path):
    run = make_run(tmp_path / "run", {1: "pedestal_mv = 1\ncolumn_step_mv = 0\n",
                                      2: "pedestal_mv = 3\ncolumn_step_mv = 0\n"})
    output = tmp_path / "record.csv"
    assert mc_record.main([str(run), str(output), "--samples", "2", "--corner", "slow_hot",
                           "--netlists", "every analog leaf extracted"]) == 0
    header = output.read_text().splitlines()[1]
    assert header.startswith("# at slow_hot, 2 samples (seeds 1 to 2), every analog leaf extracted")
    assert "mean +2.000 mV, sigma 1.414 mV" in output.read_text()


def test_record_fails_on_a_missing_sample(tmp_path):
    run = make_run(tmp_path / "run", {1: "pedestal_mv = 1\ncolumn_step_mv = 0\n", 3: None})
    assert mc_record.main([str(run), str(tmp_path / "r.csv"), "--samples", "3"]) == 1
    assert not (tmp_path / "r.csv").exists()


def test_record_fails_on_a_garbled_figure(tmp_path):
    run = make_run(tmp_path / "run", {1: "pedestal_mv = 1.2.3\ncolumn_step_mv = 0\n"})
    with pytest.raises(mc_record.MeasurementError):
        mc_record.collect(run, 1)


def test_record_fails_on_a_missing_figure(tmp_path):
    run = make_run(tmp_path / "run", {1: "pedestal_mv = 1\n"})
    with pytest.raises(mc_record.MeasurementError):
        mc_record.collect(run, 1)

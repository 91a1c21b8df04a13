"""Tests of the flow's routing and timing figures."""

import json
from pathlib import Path

import pytest

from measure import flow
from measure.waves import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# flow figures
def route_metrics(tmp_path, **counts):
    metrics = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    metrics.update(counts)
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(metrics))
    return path


def timing_logs():
    return [CASES / "flow_sta_slow.log", CASES / "flow_sta_fast.log"]


def test_flow_known_figures(tmp_path):
    results = flow.figures(route_metrics(tmp_path), timing_logs())
    assert results == {"route_violations": 0, "setup_slack_ns": pytest.approx(37.9287),
                       "hold_slack_ns": pytest.approx(0.1858)}


def test_flow_keeps_the_sign_of_a_miss(tmp_path):
    log = tmp_path / "sta_fast.log"
    log.write_text(case("flow_sta_fast.log").replace("hold: 0.1858 ns", "hold: -0.0420 ns"))
    results = flow.figures(route_metrics(tmp_path), [timing_logs()[0], log])
    assert results["hold_slack_ns"] == pytest.approx(-0.042)


def test_flow_adds_drc_and_antenna_violations(tmp_path):
    metrics = route_metrics(tmp_path, detailedroute__route__drc_errors=3,
                            detailedroute__antenna__violating__nets=2)
    assert flow.figures(metrics, timing_logs())["route_violations"] == 5


def test_flow_rejects_missing_metrics(tmp_path):
    with pytest.raises(MeasurementError, match="no route metrics"):
        flow.figures(tmp_path / "none.json", timing_logs())
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(MeasurementError, match="antenna"):
        flow.figures(path, timing_logs())
    path.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(MeasurementError, match="unreadable"):
        flow.figures(path, timing_logs())


def test_flow_rejects_a_broken_timing_log(tmp_path):
    metrics = route_metrics(tmp_path)
    text = case("flow_sta_fast.log")
    broken = {
        "no hold slack": text.replace("hold: 0.1858 ns\n", ""),
        "time unit": text.replace(" time 1ns", " time 1ps"),
        "no path": text.replace("hold: 0.1858 ns", "hold: INF ns"),
        "unreadable": text.replace("setup: 38.9980 ns", "setup: 38.99.80 ns"),
        "twice": text + "setup: 1.0 ns\n",
    }
    for message, content in broken.items():
        log = tmp_path / "sta.log"
        log.write_text(content)
        with pytest.raises(MeasurementError, match=message):
            flow.figures(metrics, [log])
    with pytest.raises(MeasurementError, match="no timing log"):
        flow.figures(metrics, [tmp_path / "missing.log"])

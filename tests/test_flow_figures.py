# ==============================================================================
# test_flow_figures.py : known answers for the flow's figures
# ==============================================================================
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
TIMING = os.path.join(CASES, "flow_timing.rpt")
DRC = os.path.join(CASES, "flow_route_drc.rpt")
METRICS = os.path.join(CASES, "flow_route.json")


def write(folder, name, text):
    path = os.path.join(str(folder), name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def timing_text(slow_setup, slow_hold, fast_setup, fast_hold, cells=200):
    return (f"corner slow setup {slow_setup}\ncorner slow hold {slow_hold}\n"
            f"corner fast setup {fast_setup}\ncorner fast hold {fast_hold}\ncells {cells}\n")


def metrics(folder, count):
    return write(folder, "route.json", json.dumps({flow_figures.ROUTE_METRIC: count}))


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
def test_case_file_known_answer(tmp_path):
    empty = write(tmp_path, "drc.rpt", "")
    lines, notes = flow_figures.figures(TIMING, empty, metrics(tmp_path, 0))
    assert lines[:4] == ["setup_slack_ns = 6.5259", "hold_slack_ns = 0.1472",
                         "route_violations = 0", "cells = 200"]
    assert "setup at the slow corner" in notes[0]
    assert "hold at the fast corner" in notes[0]


@pytest.mark.parametrize("values, setup, hold", [
    ((3.0, 0.2, 5.0, 0.4), 3.0, 0.2),
    ((5.0, 0.4, 3.0, 0.2), 3.0, 0.2),
    ((3.0, 0.4, 5.0, 0.2), 3.0, 0.2),
    ((5.0, 0.2, 3.0, 0.4), 3.0, 0.2),
])
def test_worst_of_either_corner(tmp_path, values, setup, hold):
    slack, _ = flow_figures.read_timing(write(tmp_path, "t.rpt", timing_text(*values)))
    assert flow_figures.worst(slack, "setup")[0] == setup
    assert flow_figures.worst(slack, "hold")[0] == hold


def test_negative_slack_keeps_its_sign(tmp_path):
    slack, _ = flow_figures.read_timing(
        write(tmp_path, "t.rpt", timing_text(1.5, 0.3, 2.0, -0.25)))
    assert flow_figures.worst(slack, "hold") == (-0.25, "fast")
    assert flow_figures.worst(slack, "setup") == (1.5, "slow")


def test_setup_and_hold_are_not_swapped(tmp_path):
    slack, _ = flow_figures.read_timing(
        write(tmp_path, "t.rpt", timing_text(7.0, 0.1, 8.0, 0.3)))
    assert flow_figures.worst(slack, "setup")[0] == 7.0
    assert flow_figures.worst(slack, "hold")[0] == 0.1


@pytest.mark.parametrize("text", [
    "corner slow setup 6.5\ncorner slow hold 0.4\ncorner fast setup 6.6\ncells 200\n",
    timing_text(6.5, 0.4, 6.6, "abc"),
    timing_text(6.5, 0.4, 6.6, "inf"),
    timing_text(6.5, 0.4, 6.6, "1e30"),
    timing_text(6.5, 0.4, 6.6, 0.1) + "corner fast hold 0.2\n",
    timing_text(6.5, 0.4, 6.6, 0.1).replace("fast", "typical"),
    timing_text(6.5, 0.4, 6.6, 0.1) + "worst slack -0.3\n",
    timing_text(6.5, 0.4, 6.6, 0.1, cells=0),
    "",
])
def test_garbled_timing_fails(tmp_path, text):
    with pytest.raises(flow_figures.MeasurementError):
        flow_figures.read_timing(write(tmp_path, "t.rpt", text))


def test_missing_timing_fails(tmp_path):
    with pytest.raises(flow_figures.MeasurementError):
        flow_figures.read_timing(os.path.join(str(tmp_path), "absent.rpt"))


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def test_violations_counted():
    assert flow_figures.route_violations(DRC, METRICS) == 2


def test_clean_route_is_zero(tmp_path):
    empty = write(tmp_path, "drc.rpt", "")
    assert flow_figures.route_violations(empty, metrics(tmp_path, 0)) == 0


def test_report_and_metric_must_agree(tmp_path):
    with pytest.raises(flow_figures.MeasurementError):
        flow_figures.route_violations(DRC, metrics(tmp_path, 0))
    empty = write(tmp_path, "drc.rpt", "")
    with pytest.raises(flow_figures.MeasurementError):
        flow_figures.route_violations(empty, metrics(tmp_path, 1))


@pytest.mark.parametrize("text", [
    "violation type: Short\n\tsrcs: net1\n",
    "violation type: Short\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n\tsrcs: net1\n",
    "Number of violations = 0\n",
])
def test_garbled_drc_report_fails(tmp_path, text):
    with pytest.raises(flow_figures.MeasurementError):
        flow_figures.count_violations(write(tmp_path, "drc.rpt", text))


@pytest.mark.parametrize("text", ["{", "[]", '{"detailedroute__route__drc_errors": "0"}', "{}"])
def test_garbled_metrics_fail(tmp_path, text):
    with pytest.raises(flow_figures.MeasurementError):
        flow_figures.route_metric(write(tmp_path, "route.json", text))


def test_missing_route_reports_fail(tmp_path):
    absent = os.path.join(str(tmp_path), "absent")
    with pytest.raises(flow_figures.MeasurementError):
        flow_figures.count_violations(absent)
    with pytest.raises(flow_figures.MeasurementError):
        flow_figures.route_metric(absent)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_main_prints_figures(tmp_path, capsys):
    status = flow_figures.main(["--timing", TIMING, "--drc", DRC, "--metrics", METRICS])
    printed = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "route_violations = 2" in printed
    assert "hold_slack_fast_ns = 0.1472" in printed


def test_main_fails_on_missing_input(tmp_path):
    absent = os.path.join(str(tmp_path), "absent.rpt")
    assert flow_figures.main(["--timing", absent, "--drc", DRC, "--metrics", METRICS]) == 1

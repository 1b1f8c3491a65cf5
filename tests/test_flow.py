import json
import pathlib

import pytest

from flow.run import FlowError, corner_figures, figures, flow_variables, main, route_violations

CASES = pathlib.Path(__file__).parent / "cases"
ROUTE_METRICS = (CASES / "flow_route_metrics.json").read_text()
FAST_TIMING = (CASES / "flow_timing_fast.log").read_text()
TWO_ERRORS = """violation type: Short
	srcs: net12 net40
	bbox = ( 10.05, 21.3 ) - ( 10.19, 21.44 ) on Layer met1
violation type: Metal Spacing
	srcs: net7
	bbox = ( 3.1, 8.2 ) - ( 3.24, 8.3 ) on Layer met2
"""


def metrics(drc, antenna):
    return json.dumps({"detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": antenna})


def corner(setup, hold, late=5.0, early=5.0, period=100.0):
    return {"period_ns": period, "setup_slack_ns": setup, "hold_slack_ns": hold,
            "derate_late_pct": late, "derate_early_pct": early}


# ROUTE VIOLATIONS

def test_clean_route_from_a_flow_run():
    assert route_violations(ROUTE_METRICS, "") == 0


def test_errors_and_antenna_nets_add():
    assert route_violations(metrics(2, 3), TWO_ERRORS) == 5


@pytest.mark.parametrize("text, report", [
    (metrics(2, 0), ""),
    (metrics(0, 0), TWO_ERRORS),
    (json.dumps({"detailedroute__route__drc_errors": 0}), ""),
    (json.dumps({"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}), ""),
    (metrics(-1, 0), ""),
    ("", ""),
    ('{"detailedroute__route__drc_errors": 0,', ""),
])
def test_route_counts_that_disagree_or_are_missing_fail(text, report):
    with pytest.raises(FlowError):
        route_violations(text, report)


# ONE CORNER

def test_corner_figures_from_a_timing_log():
    found = corner_figures(FAST_TIMING)
    assert found == {"period_ns": 100.0, "setup_slack_ns": 78.8775, "hold_slack_ns": 0.2499,
                     "derate_late_pct": 5.0, "derate_early_pct": 5.001}


def test_negative_slack_is_read_with_its_sign():
    text = FAST_TIMING.replace("hold_slack_ns = 0.2499", "hold_slack_ns = -0.1090")
    assert corner_figures(text)["hold_slack_ns"] == -0.109


@pytest.mark.parametrize("old, new", [
    ("hold_slack_ns = 0.2499\n", ""),
    ("setup_slack_ns = 78.8775", "setup_slack_ns = nan"),
    ("setup_slack_ns = 78.8775", "setup_slack_ns = Inf"),
    ("setup_slack_ns = 78.8775", "setup_slack_ns = 1e+30"),
    ("setup_slack_ns = 78.8775", "setup_slack_ns = 78.88ns"),
    ("derate_late_pct = 5.000", "derate_late_pct = 5.000\nderate_late_pct = 5.000"),
])
def test_garbled_or_missing_corner_figures_fail(old, new):
    assert old in FAST_TIMING
    with pytest.raises(FlowError):
        corner_figures(FAST_TIMING.replace(old, new))


def test_an_empty_log_fails():
    with pytest.raises(FlowError):
        corner_figures("")


# THE SEVEN FIGURES

def test_figures_keep_each_corner_apart():
    result = figures(0, {"slow": corner(76.8, 0.85), "fast": corner(78.9, 0.25)})
    assert result == {"route_violations": 0, "period_ns": 100.0, "derate_pct": 5.0,
                      "setup_slack_slow_ns": 76.8, "hold_slack_slow_ns": 0.85,
                      "setup_slack_fast_ns": 78.9, "hold_slack_fast_ns": 0.25}


@pytest.mark.parametrize("slow, fast", [
    (corner(1, 1, late=5.0, early=2.5), corner(1, 1)),
    (corner(1, 1), corner(1, 1, late=2.5, early=5.0)),
])
def test_derate_is_the_smallest_of_both_sides_at_both_corners(slow, fast):
    assert figures(0, {"slow": slow, "fast": fast})["derate_pct"] == 2.5


def test_corners_with_different_periods_fail():
    with pytest.raises(FlowError):
        figures(0, {"slow": corner(1, 1), "fast": corner(1, 1, period=50.0)})


def test_a_missing_corner_fails():
    with pytest.raises(FlowError):
        figures(0, {"slow": corner(1, 1)})


# FLOW VARIABLES

def test_flow_variables_from_print_targets():
    text = "RESULTS_DIR: /w/results/sky130hd/pixel_sequencer/base\nSLOW_LIB_FILES: /pdk/ss.lib \n"
    assert flow_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"]) == {
        "RESULTS_DIR": "/w/results/sky130hd/pixel_sequencer/base", "SLOW_LIB_FILES": "/pdk/ss.lib"}


@pytest.mark.parametrize("text", ["RESULTS_DIR: /w\n", "RESULTS_DIR: /w\nSLOW_LIB_FILES: \n"])
def test_an_unset_flow_variable_fails(text):
    with pytest.raises(FlowError):
        flow_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"])


# WHOLE SCRIPT

def test_no_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "missing"))
    assert main(["--work", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().out == ""

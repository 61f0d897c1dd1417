# =============================================================================
# test_flow.py  Route and slack reading of the flow bench
# =============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
sys.modules[SPEC.name] = flow
SPEC.loader.exec_module(flow)

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# =============================================================================
# Route violations
# =============================================================================

def test_clean_route_is_zero():
    assert flow.route_violations("", case("flow_route_clean.log")) == 0


def test_violations_are_counted():
    assert flow.route_violations(case("flow_route_three.rpt"), case("flow_route_three.log")) == 3


def test_report_and_log_must_agree():
    with pytest.raises(flow.FlowError):
        flow.route_violations("", case("flow_route_three.log"))
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_three.rpt"), case("flow_route_clean.log"))


@pytest.mark.parametrize("report", ["flow_route_truncated.rpt", "flow_route_garbled.rpt"])
def test_broken_report_fails(report):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(report), case("flow_route_three.log"))


@pytest.mark.parametrize("log", ["flow_route_unfinished.log", ""])
def test_unfinished_route_fails(log):
    text = case(log) if log else ""
    with pytest.raises(flow.FlowError):
        flow.route_violations("", text)


# =============================================================================
# Corner slack
# =============================================================================

def test_clean_slack_is_the_hold_figure():
    assert flow.corner_slack(case("flow_sta_clean.log")) == pytest.approx(0.13, abs=1e-9)


@pytest.mark.parametrize("name, worst", [
    ("flow_sta_setup_negative.log", -0.25),
    ("flow_sta_hold_negative.log", -0.04),
])
def test_worst_of_setup_and_hold(name, worst):
    assert flow.corner_slack(case(name)) == pytest.approx(worst, abs=1e-9)


def test_negative_slack_stays_with_its_corner():
    clean = case("flow_sta_clean.log")
    failing = case("flow_sta_setup_negative.log")

    figures = flow.slack_figures({"slow": failing, "fast": clean})
    assert figures == pytest.approx({"slow": -0.25, "fast": 0.13}, abs=1e-9)

    figures = flow.slack_figures({"slow": clean, "fast": failing})
    assert figures == pytest.approx({"slow": 0.13, "fast": -0.25}, abs=1e-9)


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.slack_figures({"slow": case("flow_sta_clean.log")})


@pytest.mark.parametrize("name", [
    "flow_sta_truncated.log",
    "flow_sta_garbled.log",
    "flow_sta_unannotated.log",
    "flow_sta_untimed.log",
    "flow_sta_warning.log",
])
def test_broken_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case(name))


def test_empty_log_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slack("")

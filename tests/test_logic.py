import shutil
from pathlib import Path

import pytest

from pipit import flow, logic

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# LOGIC BENCH
def test_bench_pass():
    assert logic.bench_failures(case("logic_bench_pass.log")) == 0


def test_bench_failures_counted():
    assert logic.bench_failures(case("logic_bench_fail.log")) == 3


@pytest.mark.parametrize("text", [
    case("logic_bench_garbled.log"),
    "checks = 732\n",
    "failures = 0\n",
    "checks = 0\nfailures = 0\n",
    "checks = 732\nfailures = 0\nfailures = 0\n",
    "%Error: pipit_ctrl_tb.sv:80: no +table=FILE given\nchecks = 732\nfailures = 0\n",
])
def test_bench_garbled_or_missing_fails(text):
    with pytest.raises(logic.LogicError):
        logic.bench_failures(text)


# RESET TEST
def test_reset_pass():
    assert logic.reset_unknowns(case("logic_reset_pass.log")) == 0


def test_reset_unknowns_counted():
    assert logic.reset_unknowns(case("logic_reset_fail.log")) == 48


@pytest.mark.parametrize("text", [case("logic_reset_garbled.log"), "samples = 0\nunknowns = 0\n", "unknowns = 0\n"])
def test_reset_garbled_or_missing_fails(text):
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns(text)


def test_logic_needs_its_simulators(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(logic.LogicError):
        logic.reset_test(tmp_path)


# FLOW TIMING
def test_corner_timing():
    assert flow.corner_timing(case("flow_timing_slow.log")) == {"period": 20.0, "setup": 4.7162, "hold": 0.5357}


@pytest.mark.parametrize("slow, fast", [("flow_timing_slow.log", "flow_timing_fast.log"),
                                        ("flow_timing_fast.log", "flow_timing_slow.log")])
def test_worst_slack_over_corners_in_both_orders(slow, fast):
    values = flow.figures({"slow": case(slow), "fast": case(fast)}, "", case("flow_route_clean.log"))
    assert values == {"period_ns": 20.0, "drc_violations": 0, "setup_slack_ns": 4.7162, "hold_slack_ns": 0.2244}


def test_negative_slack_is_the_worst():
    failing = case("flow_timing_fast.log").replace("worst slack min 0.2244", "worst slack min -0.0310")
    values = flow.figures({"slow": case("flow_timing_slow.log"), "fast": failing}, "", case("flow_route_clean.log"))
    assert values["hold_slack_ns"] == -0.031


@pytest.mark.parametrize("fast", [
    case("flow_timing_garbled.log"),
    case("flow_timing_fast.log").replace("worst slack min 0.2244\n", ""),
    case("flow_timing_fast.log").replace("period 20.000000", "period 10.000000"),
    case("flow_timing_fast.log") + "worst slack max 3.0\n",
    "",
])
def test_timing_garbled_or_missing_fails(fast):
    with pytest.raises(flow.FlowError):
        flow.figures({"slow": case("flow_timing_slow.log"), "fast": fast}, "", case("flow_route_clean.log"))


def test_timing_needs_both_corners():
    with pytest.raises(flow.FlowError):
        flow.figures({"slow": case("flow_timing_slow.log")}, "", case("flow_route_clean.log"))


# ROUTING VIOLATIONS
def test_route_clean():
    assert flow.route_violations(case("flow_route_clean.rpt"), case("flow_route_clean.log")) == 0


def test_route_violations_counted():
    assert flow.route_violations(case("flow_route_drc.rpt"), case("flow_route_drc.log")) == 2


@pytest.mark.parametrize("report, log", [
    ("flow_route_clean.rpt", "flow_route_drc.log"),
    ("flow_route_drc.rpt", "flow_route_clean.log"),
    ("flow_route_drc.rpt", "flow_timing_slow.log"),
])
def test_route_report_and_log_must_agree(report, log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(report), case(log))

import os

import pytest

from pointsense import flow

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def slack_log():
    with open(case("slack.log")) as handle:
        return handle.read()


# SLACK
def test_slacks_keep_their_corner_and_sign():
    slacks = flow.read_slacks(slack_log())
    assert slacks == {"setup_slack_slow_ns": 38.0942, "hold_slack_slow_ns": 0.5813,
                      "setup_slack_fast_ns": 39.0589, "hold_slack_fast_ns": -0.0979}


def test_missing_or_repeated_slack_fails():
    text = slack_log()
    with pytest.raises(ValueError):
        flow.read_slacks(text.replace("hold_slack_slow_ns = 0.5813\n", ""))
    with pytest.raises(ValueError):
        flow.read_slacks(text + "setup_slack_fast_ns = 1.0\n")


def test_garbled_or_untimed_slack_fails():
    text = slack_log()
    for value in ("abc", "nan", "inf", "1e30", "-1e30"):
        with pytest.raises(ValueError):
            flow.read_slacks(text.replace("38.0942", value))


def test_error_in_timing_run_fails():
    with pytest.raises(ValueError):
        flow.read_slacks(slack_log() + "[ERROR STA] cannot read the SPEF\n")


# ROUTING DRC
def test_clean_route_has_no_violations():
    assert flow.route_violations(case("route_clean.json"), case("route_clean.rpt")) == 0


def test_listed_violations_are_counted():
    assert flow.route_violations(case("route_two.json"), case("route_two.rpt")) == 2


def test_metrics_and_report_disagreeing_fail():
    with pytest.raises(ValueError):
        flow.route_violations(case("route_clean.json"), case("route_two.rpt"))
    with pytest.raises(ValueError):
        flow.route_violations(case("route_two.json"), case("route_clean.rpt"))


def test_missing_total_or_report_fails():
    with pytest.raises(ValueError):
        flow.route_violations(case("route_no_total.json"), case("route_clean.rpt"))
    with pytest.raises(OSError):
        flow.route_violations(case("route_clean.json"), case("route_missing.rpt"))


def test_main_fails_without_flow_home(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["flow", "--out", str(tmp_path)]) != 0

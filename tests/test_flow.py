import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import flow
from flow import FlowError

CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def reverse_endpoints(report):
    """The same report with every endpoint table in the opposite order."""
    lines = report.splitlines()
    out, table = [], []
    for line in lines:
        if line.endswith("(MET)") or line.endswith("(VIOLATED)"):
            table.append(line)
            continue
        out.extend(reversed(table))
        table = []
        out.append(line)
    out.extend(reversed(table))
    return "\n".join(out) + "\n"


# routing and antenna violations

def test_clean_route_counts_the_last_iteration():
    assert flow.route_violations("", case("route_clean.log")) == 0


def test_dirty_route_counts_its_report():
    assert flow.route_violations(case("drc_two.rpt"), case("route_dirty.log")) == 2


def test_route_report_and_log_must_agree():
    with pytest.raises(FlowError):
        flow.route_violations(case("drc_two.rpt"), case("route_clean.log"))
    with pytest.raises(FlowError):
        flow.route_violations("", case("route_dirty.log"))


def test_missing_or_garbled_route_input_fails():
    with pytest.raises(FlowError):
        flow.route_violations(None, case("route_clean.log"))
    with pytest.raises(FlowError):
        flow.route_violations("", None)
    with pytest.raises(FlowError):
        flow.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError):
        flow.route_violations("Short on Metal2 at 41.28 60.48\n", case("route_clean.log"))


def test_antenna_check_is_the_last_one():
    assert flow.antenna_violations(case("route_clean.log"), "") == 0
    assert flow.antenna_violations(case("route_dirty.log"), case("antenna_one.log")) == 1


def test_antenna_count_without_its_report_fails():
    with pytest.raises(FlowError):
        flow.antenna_violations(case("route_dirty.log"), "")
    with pytest.raises(FlowError):
        flow.antenna_violations(case("route_clean.log"), None)
    with pytest.raises(FlowError):
        flow.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n", "")


# slack

def test_worst_slack_known_answers():
    report = case("sta_slow.rpt")
    assert flow.worst_slack(report, "max") == pytest.approx(1.287)
    assert flow.worst_slack(report, "min") == pytest.approx(0.300)


def test_worst_slack_in_either_order():
    report = reverse_endpoints(case("sta_slow.rpt"))
    assert report != case("sta_slow.rpt")
    assert flow.worst_slack(report, "max") == pytest.approx(1.287)
    assert flow.worst_slack(report, "min") == pytest.approx(0.300)


def test_negative_slack_keeps_its_sign():
    report = case("sta_violated.rpt")
    assert flow.worst_slack(report, "max") == pytest.approx(-0.463)
    assert flow.worst_slack(report, "min") == pytest.approx(-0.065)


def test_summary_must_match_the_endpoints():
    report = case("sta_slow.rpt").replace("worst slack max 1.287", "worst slack max 0.644")
    with pytest.raises(FlowError):
        flow.worst_slack(report, "max")


def test_garbled_or_missing_timing_fails():
    report = case("sta_slow.rpt")
    with pytest.raises(FlowError):
        flow.worst_slack(None, "max")
    with pytest.raises(FlowError):
        flow.worst_slack(report.replace("1.463    1.287", "1.463    1.2x7"), "max")
    with pytest.raises(FlowError):
        flow.worst_slack(report.replace("1.287 (MET)", "-1.287 (MET)"), "max")
    with pytest.raises(FlowError):
        flow.worst_slack(report.replace("worst slack min 0.300\n", ""), "min")
    with pytest.raises(FlowError):
        flow.worst_slack(report.replace("endpoints max end\n", ""), "max")
    with pytest.raises(FlowError):
        flow.worst_slack(report.replace("worst slack max 1.287", "worst slack max INF"), "max")


def test_empty_endpoint_table_fails():
    report = "endpoints max begin\nendpoints max end\nworst slack max 1.000\n"
    with pytest.raises(FlowError):
        flow.worst_slack(report, "max")


def test_check_sections_must_be_empty():
    report = case("sta_slow.rpt")
    flow.check_clean(report, "check_setup")
    flow.check_clean(report, "electrical")
    dirty = report.replace("check_setup begin\n", "check_setup begin\nWarning: There are 2 unconstrained endpoints.\n")
    with pytest.raises(FlowError):
        flow.check_clean(dirty, "check_setup")
    with pytest.raises(FlowError):
        flow.check_clean(report.replace("electrical end\n", ""), "electrical")

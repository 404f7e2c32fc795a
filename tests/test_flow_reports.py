import importlib.util
import re

import pytest

from post_records import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

KNOWN = {("setup", "slow"): 7.8506, ("hold", "slow"): 0.9832,
         ("setup", "fast"): 9.3833, ("hold", "fast"): 0.2848}


def reversed_paths(text):
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    return blocks[0] + "".join(reversed(blocks[1:]))


# CORNER REPORT
def test_known_report_gives_known_slacks():
    assert flow.parse_corner_report((CASES / "flow_corners.rpt").read_text()) == KNOWN


def test_worst_path_is_taken_in_either_order():
    text = (CASES / "flow_corners_violated.rpt").read_text()
    expected = dict(KNOWN)
    expected[("hold", "fast")] = -0.1234
    assert flow.parse_corner_report(text) == expected
    assert flow.parse_corner_report(reversed_paths(text)) == expected


def test_missing_corner_fails():
    with pytest.raises(flow.ReportError, match="fast corner"):
        flow.parse_corner_report((CASES / "flow_corners_no_fast.rpt").read_text())


def test_garbled_slack_line_fails():
    with pytest.raises(flow.ReportError, match="unreadable slack line"):
        flow.parse_corner_report((CASES / "flow_corners_garbled.rpt").read_text())


def test_verdict_against_sign_fails():
    text = (CASES / "flow_corners.rpt").read_text()
    text = text.replace("0.2848   slack (MET)", "0.2848   slack (VIOLATED)")
    with pytest.raises(flow.ReportError, match="disagree"):
        flow.parse_corner_report(text)


def test_empty_report_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_corner_report("No paths found.\n")


# ROUTE REPORTS
def test_clean_route_counts_zero():
    metrics = (CASES / "flow_route_clean.json").read_text()
    assert flow.count_route_violations(metrics, "") == 0


def test_drc_and_antenna_violations_add():
    metrics = (CASES / "flow_route_dirty.json").read_text()
    report = (CASES / "flow_route_dirty_drc.rpt").read_text()
    assert flow.count_route_violations(metrics, report) == 5


def test_drc_report_against_metric_fails():
    metrics = (CASES / "flow_route_dirty.json").read_text()
    with pytest.raises(flow.ReportError, match="lists 0"):
        flow.count_route_violations(metrics, "")


def test_skipped_antenna_check_fails():
    metrics = (CASES / "flow_route_no_antenna.json").read_text()
    with pytest.raises(flow.ReportError, match="violating__pins"):
        flow.count_route_violations(metrics, "")


def test_unreadable_metrics_fail():
    with pytest.raises(flow.ReportError, match="unreadable"):
        flow.count_route_violations('{"detailedroute__route__drc_errors": 0,', "")


def test_drc_report_without_records_fails():
    metrics = (CASES / "flow_route_clean.json").read_text()
    with pytest.raises(flow.ReportError, match="no violation records"):
        flow.count_route_violations(metrics, "[ERROR DRT-0073] No access point for _0412_/A.\n")

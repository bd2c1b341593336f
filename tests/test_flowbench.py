#-------------------------------------------------------------------------------
# test_flowbench.py     slack and violation reports of the flow
#-------------------------------------------------------------------------------
import json

import pytest

from coamic.flowbench import ReportError, read_route_errors, read_session

SESSION = """\
OpenROAD 26Q2
endpoints 80
worst setup 9.640166
worst hold 0.36524
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
antenna nets 0
"""


def test_known_session():
    figures = read_session(SESSION)
    assert figures["setup"] == pytest.approx(9.640166)
    assert figures["hold"] == pytest.approx(0.36524)
    assert figures["antenna"] == 0
    assert figures["endpoints"] == 80


def test_missing_slack_fails():
    with pytest.raises(ReportError, match="hold"):
        read_session(SESSION.replace("worst hold 0.36524\n", ""))


def test_garbled_slack_fails():
    with pytest.raises(ReportError, match="not a number"):
        read_session(SESSION.replace("9.640166", "9.64.0166"))


def test_untimed_design_fails():
    with pytest.raises(ReportError, match="no path"):
        read_session(SESSION.replace("9.640166", "1e+30"))


def test_unconstrained_endpoints_fail():
    with pytest.raises(ReportError, match="unconstrained"):
        read_session("Warning: There are 5 unconstrained endpoints.\n" + SESSION)


def test_route_errors(tmp_path):
    report = tmp_path / "5_2_route.json"
    report.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert read_route_errors(report) == 3


def test_route_report_without_count_fails(tmp_path):
    report = tmp_path / "5_2_route.json"
    report.write_text(json.dumps({"detailedroute__route__wirelength": 900}))
    with pytest.raises(ReportError, match="no detailed-route DRC count"):
        read_route_errors(report)
    report.write_text("{\"detailedroute__route__drc")
    with pytest.raises(ReportError):
        read_route_errors(report)

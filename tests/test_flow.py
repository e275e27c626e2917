import json
from pathlib import Path

import pytest

from measure import flow

CASES = Path(__file__).parent / "cases"

SESSION = """corner slow
liberty sky130_fd_sc_hd__ss_100C_1v60.lib
worst slack max 0.0314
worst slack min 0.5644
logic_area_um2 5946.95
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""

VIOLATION = """  violation type: Short
    srcs: net1 net2
    bbox = ( 10.0, 20.0 ) - ( 10.2, 20.1 ) on Layer met1
"""


def test_session_known_answer():
    found = flow.timing(SESSION)
    assert found == {"setup": 0.0314, "hold": 0.5644, "area": 5946.95, "antenna_nets": 2, "antenna_pins": 3}


def test_session_negative_slack_keeps_its_sign():
    found = flow.timing(SESSION.replace("max 0.0314", "max -0.2100"))
    assert found["setup"] == pytest.approx(-0.21)


@pytest.mark.parametrize("broken", [
    SESSION.replace("worst slack min 0.5644\n", ""),
    SESSION.replace("worst slack max 0.0314", "worst slack max INF?"),
    SESSION + "worst slack max 0.5\n",
    SESSION.replace("Found 2 net violations.", "Found some net violations."),
    "",
])
def test_session_missing_or_garbled_fails(broken):
    with pytest.raises(flow.FlowError):
        flow.timing(broken)


def test_worst_picks_the_smaller_in_either_order():
    assert flow.worst({"setup": 0.3, "hold": -0.1}) == (-0.1, "hold")
    assert flow.worst({"setup": -0.1, "hold": 0.3}) == (-0.1, "setup")
    assert flow.worst({"hold": 0.25, "setup": 1.5}) == (0.25, "hold")


def test_route_drc_counts_report_and_metric():
    metric = json.dumps({"detailedroute__route__drc_errors": 0})
    assert flow.route_drc("", metric) == 0
    assert flow.route_drc(VIOLATION * 3, json.dumps({"detailedroute__route__drc_errors": 3})) == 3


def test_route_drc_takes_the_larger_in_either_order():
    assert flow.route_drc(VIOLATION * 2, json.dumps({"detailedroute__route__drc_errors": 5})) == 5
    assert flow.route_drc(VIOLATION * 5, json.dumps({"detailedroute__route__drc_errors": 2})) == 5


@pytest.mark.parametrize("report, metric", [
    ("", json.dumps({"detailedroute__route__drc_errors__iter:0": 4})),
    ("garbled text with no violation line\n", json.dumps({"detailedroute__route__drc_errors": 0})),
])
def test_route_drc_unreadable_fails(report, metric):
    with pytest.raises(flow.FlowError):
        flow.route_drc(report, metric)


def test_power_known_answer_per_corner():
    report = (CASES / "flow_finish_power.rpt").read_text()
    assert flow.power(report, "fast") == pytest.approx(1.42)
    assert flow.power(report, "slow") == pytest.approx(0.980)


def test_power_missing_corner_or_garbled_total_fails():
    report = (CASES / "flow_finish_power.rpt").read_text()
    with pytest.raises(flow.FlowError):
        flow.power(report, "typical")
    with pytest.raises(flow.FlowError):
        flow.power(report.replace("1.42e-03", "n/a"), "fast")
    with pytest.raises(flow.FlowError):
        flow.power("no power here", "fast")


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)
    assert flow.main([str(tmp_path)]) == 1

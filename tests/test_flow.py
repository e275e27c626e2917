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


def pin_session(setup=None, hold=None, period=6.667, late=1.3334, early=0.5):
    """Pin lines of one session: every synchronous pin at 2 ns of setup and 0.4 ns of hold slack, with the given exceptions."""
    setup, hold = setup or {}, hold or {}
    lines = [f"clock_period {period:.4f}"]
    for pin in flow.SYNCHRONOUS:
        lines.append(f"pin setup {pin} slack {setup.get(pin, 2.0):.4f} input_delay {late:.4f}")
        lines.append(f"pin hold {pin} slack {hold.get(pin, 0.4):.4f} input_delay {early:.4f}")
    return "\n".join(lines) + "\nreset_recovery slack 5.1000\nreset_removal slack 0.2500\n"


def test_pin_times_known_answer():
    period, paths = flow.pin_paths(pin_session(setup={"ncyc[2]": 0.5}, hold={"fire": 0.3}))
    (setup, setup_pin), (hold, hold_pin) = flow.pin_times(period, paths)
    assert setup == pytest.approx(6.667 - 1.3334 - 0.5) and setup_pin == "ncyc[2]"
    assert hold == pytest.approx(0.5 - 0.3) and hold_pin == "fire"


def test_pin_times_take_the_worst_pin_in_either_order():
    for first, second in (("start[0]", "rzw[4]"), ("rzw[4]", "start[0]")):
        _, paths = flow.pin_paths(pin_session(setup={first: 0.2, second: 1.0}, hold={first: 0.6, second: -0.1}))
        (setup, setup_pin), (hold, hold_pin) = flow.pin_times(6.667, paths)
        assert setup_pin == first and setup == pytest.approx(6.667 - 1.3334 - 0.2)
        assert hold_pin == second and hold == pytest.approx(0.5 + 0.1)


def test_pin_hold_goes_negative_with_a_large_hold_slack():
    _, paths = flow.pin_paths(pin_session(hold={pin: 0.9 for pin in flow.SYNCHRONOUS}))
    (_, _), (hold, _) = flow.pin_times(6.667, paths)
    assert hold == pytest.approx(-0.4)


def test_worst_corner_in_either_order():
    slow, fast = (4.1, "ncyc[0]", "slow"), (2.3, "fire", "fast")
    assert flow.worst_corner([slow, fast]) == slow
    assert flow.worst_corner([fast, slow]) == slow


@pytest.mark.parametrize("broken", [
    pin_session().replace("pin hold ncyc[5] slack 0.4000 input_delay 0.5000\n", ""),
    pin_session().replace("pin setup fire slack 2.0000 input_delay 1.3334", "pin setup fire unconstrained"),
    pin_session().replace("pin hold pw[1] slack 0.4000", "pin hold pw[1] slack n/a"),
    pin_session() + "pin setup fire slack 2.0000 input_delay 1.3334\n",
    pin_session().replace("clock_period 6.6670\n", ""),
])
def test_pin_paths_missing_or_garbled_fail(broken):
    with pytest.raises(flow.FlowError):
        flow.pin_paths(broken)


def test_reset_release_known_answer_and_missing():
    assert flow.reset_release(pin_session()) == {"recovery": 5.1, "removal": 0.25}
    with pytest.raises(flow.FlowError):
        flow.reset_release(pin_session().replace("reset_removal slack 0.2500\n", ""))


def test_idle_power_known_answer():
    session = (CASES / "flow_idle_session.log").read_text()
    assert flow.idle_power(session) == pytest.approx(33.045)
    assert flow.clock_gate(session) == {"setup": 4.8904, "hold": 0.6546, "gated": 71, "free": 4}
    assert flow.clock_input(session, "fast") == pytest.approx(0.02312e-12 * 1.95 ** 2 / 6.667e-9 * 1e6)


def test_idle_power_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.idle_power((CASES / "flow_idle_garbled.log").read_text())


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("idle_power end\n", ""),
    lambda text: text.split("idle_power begin")[0],
    lambda text: text + text[text.index("idle_power begin"):],
    lambda text: text.replace("Total  ", "Sum    "),
])
def test_idle_power_missing_or_twice_fails(edit):
    with pytest.raises(flow.FlowError):
        flow.idle_power(edit((CASES / "flow_idle_session.log").read_text()))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("clock_gates 1", "clock_gates 0"),
    lambda text: text.replace("clock_gates 1", "clock_gates 2"),
    lambda text: text.replace("gate_hold slack 0.6546", "gate_hold unconstrained"),
    lambda text: text.replace("registers gated 71 free 4\n", ""),
    lambda text: text + "registers clocked from elsewhere: gate 71 port 3 sky130_fd_sc_hd__inv_1 1\n",
])
def test_clock_gate_missing_untimed_or_bypassed_fails(edit):
    with pytest.raises(flow.FlowError):
        flow.clock_gate(edit((CASES / "flow_idle_session.log").read_text()))


def test_clock_input_missing_fails():
    session = (CASES / "flow_idle_session.log").read_text()
    with pytest.raises(flow.FlowError):
        flow.clock_input(session.replace("clock_input_load_pf 0.02312\n", ""), "fast")

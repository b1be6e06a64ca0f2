# ---------------------------------------------------------------------------
# test_flow.py
# Report readers of the stock flow command
# ---------------------------------------------------------------------------
import pytest

from agrelta import flow

DRC = """\
violation type: Short
	srcs: net12 net14
	bbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer met1
violation type: Metal Spacing
	srcs: net3 PIN/VPWR
	bbox = ( 10.0, 11.0 ) - ( 10.2, 11.1 ) on Layer met2
"""

ROUTE_LOG = """\
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""

TIMING = """\
corner slow
worst slack max 0.1821
worst slack min -1.1831
"""


def test_routing_markers_are_counted():
    assert flow.routing_markers(DRC) == 2
    assert flow.routing_markers("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.routing_markers("violation type: Short\n\tsrcs: net12\n")
    with pytest.raises(flow.FlowError):
        flow.routing_markers("something else\n")


def test_last_antenna_check_counts():
    assert flow.antenna_markers(ROUTE_LOG) == (1, 2)


def test_route_log_without_antenna_check_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_markers("[INFO DRT-0199]   Number of violations = 0.\n")


def test_setup_and_hold_slack_in_order():
    assert flow.worst_slacks(TIMING, "slow") == (0.1821, -1.1831)
    swapped = "corner slow\nworst slack min 0.5\nworst slack max 2.5\n"
    assert flow.worst_slacks(swapped, "slow") == (2.5, 0.5)


def test_timing_log_of_another_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(TIMING, "fast")


def test_missing_or_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("corner slow\nworst slack max 0.1821\n", "slow")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("corner slow\nworst slack max abc\nworst slack min 0.1\n", "slow")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("corner slow\nworst slack max 1e+30\nworst slack min 0.1\n", "slow")


def test_command_without_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert flow.main() != 0

import pathlib

import pytest

from kumlet.flow import FlowError, corner_slacks, route_violations, worst_slacks

CASES = pathlib.Path(__file__).parent / "cases"


def test_known_report():
    slacks = corner_slacks(CASES / "flow_corner_slack.rpt")
    assert slacks == {"slow": (0.4172, 0.6931), "fast": (1.2562, 0.2105)}
    assert worst_slacks(slacks) == (0.4172, 0.2105)
    assert route_violations(CASES / "flow_route.log") == 3


def test_worst_in_either_order(tmp_path):
    for first, second in (("slow", "fast"), ("fast", "slow")):
        report = tmp_path / f"{first}.rpt"
        report.write_text(f"corner setup_slack_ns hold_slack_ns\n{first} -0.25 0.30\n{second} 0.75 -0.05\n")
        assert worst_slacks(corner_slacks(report)) == (-0.25, -0.05)


def test_garbled_or_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        corner_slacks(CASES / "flow_corner_slack_garbled.rpt")
    with pytest.raises(OSError):
        corner_slacks(tmp_path / "missing.rpt")

    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    with pytest.raises(FlowError):
        corner_slacks(empty)

    one_corner = tmp_path / "one_corner.rpt"
    one_corner.write_text("corner setup_slack_ns hold_slack_ns\nslow 0.5 0.5\n")
    with pytest.raises(FlowError):
        worst_slacks(corner_slacks(one_corner))

    unconstrained = tmp_path / "unconstrained.rpt"
    unconstrained.write_text("corner setup_slack_ns hold_slack_ns\nslow 1e30 0.5\nfast 0.5 0.5\n")
    with pytest.raises(FlowError):
        corner_slacks(unconstrained)


def test_route_log_without_a_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError):
        route_violations(log)
    with pytest.raises(OSError):
        route_violations(tmp_path / "missing.log")

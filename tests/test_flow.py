import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)
BenchError = flow.BenchError


# route and antenna counts

def test_route_clean_after_falling_counts():
    assert flow.route_violations((CASES / "flow_route.log").read_text()) == 0


def test_route_takes_the_last_counts():
    # counts 0 then 2, antenna nets 3 then 1
    assert flow.route_violations((CASES / "flow_route_left.log").read_text()) == 3


def test_route_agrees_with_its_report():
    text = (CASES / "flow_route_left.log").read_text()
    report = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}
    assert flow.route_violations(text, report) == 3


@pytest.mark.parametrize("report", [{"detailedroute__route__drc_errors": 0},
                                    {"detailedroute__antenna__violating__nets": 3}])
def test_route_report_disagreeing_fails(report):
    with pytest.raises(BenchError):
        flow.route_violations((CASES / "flow_route_left.log").read_text(), report)


@pytest.mark.parametrize("text", [(CASES / "flow_route_no_count.log").read_text(), "", "Number of violations = 0"])
def test_route_without_counts_fails(text):
    with pytest.raises(BenchError):
        flow.route_violations(text)


# slack

def test_slacks_of_each_corner():
    slacks = flow.parse_slacks((CASES / "flow_slack.log").read_text())
    assert slacks == {("slow", "max"): 77.5249, ("slow", "min"): 0.8406,
                      ("fast", "max"): 79.0104, ("fast", "min"): 0.1037}


def test_worst_group_in_either_order_and_sign():
    slacks = flow.parse_slacks((CASES / "flow_slack_negative.log").read_text())
    assert slacks[("slow", "max")] == 77.5249
    assert slacks[("fast", "min")] == -0.042


@pytest.mark.parametrize("slow, fast", [(0.8406, 0.1037), (0.1037, 0.8406), (-0.25, 0.5), (0.5, -0.25)])
def test_worst_over_corners_in_either_order(slow, fast):
    slacks = {("slow", "max"): 77.0, ("fast", "max"): 79.0, ("slow", "min"): slow, ("fast", "min"): fast}
    assert flow.worst_slacks(slacks) == {"max": 77.0, "min": min(slow, fast)}


@pytest.mark.parametrize("name", ["flow_slack_truncated.log", "flow_slack_garbled.log", "flow_slack_empty.log"])
def test_bad_slack_report_fails(name):
    with pytest.raises(BenchError):
        flow.parse_slacks((CASES / name).read_text())


def test_missing_corner_fails():
    text = (CASES / "flow_slack.log").read_text()
    fast = text.index("== fast max")
    with pytest.raises(BenchError):
        flow.parse_slacks(text[:fast] + "== end\n")

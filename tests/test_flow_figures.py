import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow_figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SLOW = os.path.join(CASES, "sta_corner_slow.rpt")
FAST = os.path.join(CASES, "sta_corner_fast.rpt")
ROUTE = os.path.join(CASES, "route_metrics.json")


def report(path):
    return path, open(path).read()


def test_known_answer(capsys):
    assert flow_figures.main([SLOW, FAST, ROUTE]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == [
        "setup_slack_ns = -0.202", "hold_slack_ns = 0.121", "route_violations = 3"]


def test_worst_taken_in_both_orders():
    metrics = (json.load(open(ROUTE)), ROUTE)
    forward = flow_figures.figures([report(SLOW), report(FAST)], metrics)
    backward = flow_figures.figures([report(FAST), report(SLOW)], metrics)
    assert forward == backward == (pytest.approx(-0.202), pytest.approx(0.121), 3)


def test_setup_and_hold_not_swapped():
    setup, hold = flow_figures.corner_slacks(open(SLOW).read(), SLOW)
    assert (setup, hold) == (pytest.approx(-0.202), pytest.approx(0.284))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("worst slack min 0.284\n", ""),
    lambda text: text.replace("unclocked_registers = 0", "unclocked_registers = 2"),
    lambda text: text.replace("unclocked_registers = 0\n", ""),
    lambda text: text.replace("-0.202\n", "INF\n"),
    lambda text: text.replace("-0.202\n", "-0.2o2\n"),
    lambda text: "Warning: parasitics not annotated\n" + text,
    lambda text: text + "worst slack max -0.5\n",
])
def test_garbled_report_fails(change):
    with pytest.raises(flow_figures.BadInput):
        flow_figures.corner_slacks(change(open(SLOW).read()), SLOW)


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": "3"},
                                     {"detailedroute__route__drc_errors": -1},
                                     {"detailedroute__route__drc_errors": True}])
def test_missing_violation_count_fails(metrics):
    with pytest.raises(flow_figures.BadInput):
        flow_figures.route_violations(metrics, "route.json")


def test_missing_files_fail(tmp_path):
    assert flow_figures.main([SLOW, FAST, str(tmp_path / "absent.json")]) == 1
    assert flow_figures.main([str(tmp_path / "absent.rpt"), ROUTE]) == 1
    broken = tmp_path / "route.json"
    broken.write_text("{\"detailedroute__route__drc")
    assert flow_figures.main([SLOW, FAST, str(broken)]) == 1
    assert flow_figures.main([ROUTE]) == 1

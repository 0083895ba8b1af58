import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import pytest

import mode_flow
from spicerun import BenchError

CASES = ROOT / "tests" / "cases"


def slack(name):
    return mode_flow.read(CASES / name, mode_flow.read_corner_slack)


def test_known_report_gives_its_slacks_in_ns():
    assert slack("flow_corner_slack.rpt") == pytest.approx({
        ("slow", "setup"): 0.03405, ("slow", "hold"): 0.05198,
        ("fast", "setup"): 1.17558, ("fast", "hold"): 0.02283})


def test_corners_and_checks_in_other_orders_keep_their_names():
    """Fast before slow and hold before setup, each value unequal: none is swapped."""
    assert slack("flow_corner_slack_reordered.rpt") == pytest.approx({
        ("slow", "setup"): -0.0125, ("slow", "hold"): 0.05198,
        ("fast", "setup"): 1.17558, ("fast", "hold"): 0.02283})


def test_report_in_ns_is_not_scaled_and_negative_stays_negative():
    assert slack("flow_corner_slack_ns.rpt") == pytest.approx({
        ("slow", "setup"): 0.034, ("slow", "hold"): 0.052,
        ("fast", "setup"): 1.176, ("fast", "hold"): -0.023})


@pytest.mark.parametrize("name", ["flow_corner_slack_truncated.rpt", "flow_corner_slack_garbled.rpt",
                                  "flow_corner_slack_no_unit.rpt", "flow_corner_slack_missing.rpt"])
def test_bad_corner_report_fails(name):
    with pytest.raises(BenchError):
        slack(name)


@pytest.mark.parametrize("text", ["", "time unit 1ps\ncorner slow\nworst slack max 1.0\nworst slack min 2.0\n",
                                  "time unit 1ps\ncorner slow\nworst slack max 1.0\nworst slack min 2.0\n"
                                  "corner typical\nworst slack max 1.0\nworst slack min 2.0\n",
                                  "time unit 1us\ncorner slow\nworst slack max 1.0\nworst slack min 2.0\n"
                                  "corner fast\nworst slack max 1.0\nworst slack min 2.0\n",
                                  "time unit 1ps\ncorner slow\nworst slack max 1.0\nworst slack max 2.0\n"
                                  "corner fast\nworst slack max 1.0\nworst slack min 2.0\n",
                                  "time unit 1ps\ncorner slow\nworst slack max 1.0\nworst slack min 2.0\n"
                                  "corner fast\nworst slack max 1.0\nworst slack min 2.0\nTotal 3\n"])
def test_incomplete_or_extra_corner_report_fails(text):
    with pytest.raises(BenchError):
        mode_flow.read_corner_slack(text)


def test_route_counts_read():
    assert mode_flow.read(CASES / "flow_route_clean.json", mode_flow.read_route_violations) == 0
    assert mode_flow.read(CASES / "flow_route_violations.json", mode_flow.read_route_violations) == 37


@pytest.mark.parametrize("name", ["flow_route_no_count.json", "flow_route_truncated.json",
                                  "flow_route_missing.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(BenchError):
        mode_flow.read(CASES / name, mode_flow.read_route_violations)

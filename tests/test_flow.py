"""Flow report parsing tests"""

from pathlib import Path

import pytest

from benches import flow as bench
from navrell.bench import BenchError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def hold_section(*paths):
    rule = "=" * 74
    return "\n".join(["", rule, "finish report_checks -path_delay min", "-" * 74, *paths, "", rule, ""])


def test_final_report_known_answer():
    final = case("flow_finish.rpt")
    assert bench.worst_slack(final, "max") == ("slow", 14.74)
    assert bench.worst_slack(final, "min") == ("fast", 0.15)


@pytest.mark.parametrize("order", [("flow_hold_slow.txt", "flow_hold_fast.txt"),
                                   ("flow_hold_fast.txt", "flow_hold_slow.txt")])
def test_worst_corner_in_either_order(order):
    final = hold_section(*(case(name) for name in order))
    assert bench.worst_slack(final, "min") == ("fast", -0.11)


def test_garbled_slack_fails():
    with pytest.raises(BenchError, match="not a number"):
        bench.worst_slack(case("flow_garbled.rpt"), "max")


def test_path_without_corner_fails():
    with pytest.raises(BenchError, match="no corner"):
        bench.worst_slack(case("flow_garbled.rpt"), "min")


def test_missing_section_fails():
    with pytest.raises(BenchError, match="no section"):
        bench.worst_slack(case("flow_route.log"), "max")


@pytest.mark.parametrize("printed", ["-0.00", "0.00"])
def test_violated_zero_fails(printed):
    final = hold_section(case("flow_hold_fast.txt").replace("-0.11", printed))
    with pytest.raises(BenchError, match="VIOLATED"):
        bench.worst_slack(final, "min")


def test_missing_report_fails(tmp_path):
    with pytest.raises(BenchError, match="6_finish.rpt"):
        bench.read_report(tmp_path / "6_finish.rpt")


def test_route_violations_known_answer():
    assert bench.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 3


def test_clean_route():
    log = case("flow_route.log").replace("= 3.", "= 0.")
    assert bench.route_violations(log, "") == 0


def test_route_counts_disagree():
    with pytest.raises(BenchError, match="lists 0"):
        bench.route_violations(case("flow_route.log"), "")


def test_route_log_without_count_fails():
    with pytest.raises(BenchError, match="no number"):
        bench.route_violations("[INFO DRT-0194] Start detail routing.\n", "")

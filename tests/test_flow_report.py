"""Flow report parsing"""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laoclockgen import flow_report  # noqa: E402
from laoclockgen.flow_report import ReportError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def slack_report(slow, fast):
    """A slack report with (setup, hold) or (setup, hold, crossing) at slow and at fast."""
    text = ""
    for corner, slacks in (("slow", slow), ("fast", fast)):
        setup, hold, crossing = (*slacks, 2.0)[:3]
        text += (f"Corner: {corner}\nworst setup slack {setup}\nworst hold slack {hold}\n"
                 f"worst crossing slack {crossing}\n")
    return text


@pytest.fixture
def run_folders(tmp_path):
    """Reports and logs folders laid out as the flow leaves them, from the cases."""
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    for name in ("5_route_drc.rpt", "6_corner_slack.rpt", "6_finish.rpt"):
        shutil.copy(CASES / name, reports / name)
    for name in ("5_2_route.log", "6_report.log"):
        shutil.copy(CASES / name, logs / name)
    return reports, logs


# Routing

def test_drc_markers_are_counted():
    print("three markers of two types")
    assert flow_report.drc_markers(case("5_route_drc.rpt")) == 3


def test_empty_drc_report_holds_no_marker():
    print("the report a clean route leaves")
    assert flow_report.drc_markers("") == 0


def test_garbled_drc_report_fails():
    print("a detail line before any marker, then a line of another format")
    with pytest.raises(ReportError):
        flow_report.drc_markers("\tbbox = (1, 2) - (3, 4) on Layer Metal2\n")
    with pytest.raises(ReportError):
        flow_report.drc_markers(case("5_route_drc.rpt") + "3 violations\n")


def test_last_iteration_counts():
    print("793, 20, then 3 violations")
    assert flow_report.route_violations(case("5_2_route.log")) == 3


def test_antennas_of_the_last_check():
    print("4 nets after repair, then 2 at the last check")
    assert flow_report.antenna_violations(case("5_2_route.log")) == 2


def test_routing_log_without_counts_fails():
    print("a log cut before the router and the antenna check")
    with pytest.raises(ReportError, match="number of violations"):
        flow_report.route_violations("detailed_route -verbose 1\n")
    with pytest.raises(ReportError, match="antenna"):
        flow_report.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_antenna_counts_that_disagree_fail():
    print("violating nets without a violating pin")
    text = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    with pytest.raises(ReportError, match="disagree"):
        flow_report.antenna_violations(text)


# Timing

def test_slack_of_each_corner():
    print("setup and hold at three corners")
    slacks = flow_report.corner_slacks(case("6_corner_slack.rpt"))
    assert slacks["slow"] == {"setup": pytest.approx(0.8688), "hold": pytest.approx(0.3043),
                              "crossing": pytest.approx(0.6120)}
    assert slacks["fast"] == {"setup": pytest.approx(1.8484), "hold": pytest.approx(0.0975),
                              "crossing": pytest.approx(1.2211)}


def test_crossing_bounds_stay_apart():
    print("the crossing bounds' 0.612 ns at slow is lower than any synchronous setup slack")
    slacks = flow_report.corner_slacks(case("6_corner_slack.rpt"))
    assert flow_report.worst_slack(slacks, "setup") == pytest.approx(0.8688)
    assert flow_report.worst_slack(slacks, "crossing") == pytest.approx(0.6120)


def test_worst_crossing_is_slow_then_fast():
    print("crossing bounds worse at slow, then at fast")
    slow_worse = flow_report.corner_slacks(slack_report((0.9, 0.3, 0.25), (0.9, 0.3, 1.10)))
    fast_worse = flow_report.corner_slacks(slack_report((0.9, 0.3, 1.10), (0.9, 0.3, 0.25)))
    for slacks in (slow_worse, fast_worse):
        assert flow_report.worst_slack(slacks, "crossing") == pytest.approx(0.25)
        assert flow_report.worst_slack(slacks, "setup") == pytest.approx(0.9)


def test_worst_is_slow_then_fast():
    print("slow worse, then fast worse, for setup and for hold")
    slow_worse = flow_report.corner_slacks(slack_report((0.40, 0.12), (0.90, 0.30)))
    fast_worse = flow_report.corner_slacks(slack_report((0.90, 0.30), (0.40, 0.12)))
    for slacks in (slow_worse, fast_worse):
        assert flow_report.worst_slack(slacks, "setup") == pytest.approx(0.40)
        assert flow_report.worst_slack(slacks, "hold") == pytest.approx(0.12)


def test_negative_slack_stays_negative():
    print("a setup miss of 0.25 ns at slow")
    slacks = flow_report.corner_slacks(slack_report((-0.25, 0.12), (0.10, 0.30)))
    assert flow_report.worst_slack(slacks, "setup") == pytest.approx(-0.25)


def test_typical_corner_is_left_out():
    print("the typical corner's hold slack is lowest but no timing corner")
    slacks = flow_report.corner_slacks(case("6_corner_slack.rpt"))
    assert flow_report.worst_slack(slacks, "hold") == pytest.approx(0.0975)


@pytest.mark.parametrize("text, message", [
    ("Corner: slow\nworst setup slack 0.5\nworst hold slack 0.1\nworst crossing slack 0.5\n", "fast"),
    (slack_report((0.5, 0.1), (0.5, 0.1)).replace("worst hold slack 0.1\n", "", 1), "hold"),
    (slack_report((0.5, "none"), (0.5, 0.1)), "not a number"),
    (slack_report((0.5, "nan"), (0.5, 0.1)), "not finite"),
    (slack_report((0.5, 0.1), (0.5, 0.1)) + "slack 0.2\n", "not understood"),
    (slack_report((0.5, 0.1), (0.5, 0.1)).replace("worst crossing slack 2.0\n", "", 1), "crossing"),
    (slack_report((0.5, 0.1, "none"), (0.5, 0.1)), "not a number"),
    ("", "fast"),
])
def test_missing_or_garbled_slack_fails(text, message):
    print(f"slack report {text!r}")
    with pytest.raises(ReportError, match=message):
        flow_report.worst_slack(flow_report.corner_slacks(text), "hold")


# Power and size

def test_power_at_typical():
    print("3.71 mW at typical after 2.97 mW at slow")
    assert flow_report.power_watts(case("6_finish.rpt")) == pytest.approx(3.71e-3, rel=1e-3)
    assert flow_report.power_watts(case("6_finish.rpt"), "slow") == pytest.approx(2.97e-3, rel=1e-3)


def test_missing_or_garbled_power_fails():
    print("no typical corner, no power section, a total that does not add up")
    with pytest.raises(ReportError, match="corner fast"):
        flow_report.power_watts(case("6_finish.rpt"), "fast")
    with pytest.raises(ReportError, match="report_power"):
        flow_report.power_watts("finish report_worst_slack\nworst slack max 0.87\n")
    garbled = case("6_finish.rpt").replace("7.23e-07   3.71e-03", "7.23e-07   7.42e-03")
    with pytest.raises(ReportError, match="add up"):
        flow_report.power_watts(garbled)


def test_cells_and_area():
    print("2247 cells besides 15744 fillers, 33980 um2")
    assert flow_report.cell_count(case("6_report.log")) == 2247
    assert flow_report.design_area(case("6_report.log")) == pytest.approx(33980)


def test_cell_report_that_does_not_add_up_fails():
    print("a cell row lost from the report")
    text = case("6_report.log").replace("  Inverter                                 91     498.96\n", "")
    with pytest.raises(ReportError, match="total"):
        flow_report.cell_count(text)


# Whole run

def test_figures_of_a_run(run_folders):
    print("figures from the reports and logs of one run")
    figures = flow_report.flow_figures(*run_folders)
    assert figures["violations"] == 5
    assert figures["setup_slack_ns"] == pytest.approx(0.8688)
    assert figures["hold_slack_ns"] == pytest.approx(0.0975)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.3043)
    assert figures["crossing_slack_ns"] == pytest.approx(0.6120)
    assert figures["crossing_slack_fast_ns"] == pytest.approx(1.2211)
    assert figures["power_mw"] == pytest.approx(3.71, rel=1e-3)
    assert figures["cells"] == 2247


@pytest.mark.parametrize("missing", ["reports/5_route_drc.rpt", "reports/6_corner_slack.rpt",
                                     "reports/6_finish.rpt", "logs/5_2_route.log", "logs/6_report.log"])
def test_missing_report_fails(run_folders, missing):
    print(f"run without {missing}")
    reports, logs = run_folders
    (reports.parent / missing).unlink()
    with pytest.raises(ReportError, match="missing"):
        flow_report.flow_figures(reports, logs)


def test_drc_report_against_the_log_fails(run_folders):
    print("an empty DRC report where the log counts 3")
    reports, logs = run_folders
    (reports / "5_route_drc.rpt").write_text("")
    with pytest.raises(ReportError, match="markers"):
        flow_report.flow_figures(reports, logs)

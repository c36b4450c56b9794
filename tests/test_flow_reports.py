import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402


def section(title, lines):
    return ["", "=" * 74, title, "-" * 74, *lines]


def path_report(corner, slack):
    return [f"Corner: {corner}", "", f"{slack:>38.2f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})", ""]


def write_report(folder, setup, hold, worst=None, extra=()):
    """setup and hold: (corner, slack) of each path, as report_metrics lists them."""
    worst = min(slack for _, slack in setup) if worst is None else worst
    lines = section("finish report_worst_slack", [f"worst slack max {worst:.2f}"])
    lines += section("finish report_checks -path_delay min", [line for c, s in hold for line in path_report(c, s)])
    lines += section("finish report_checks -path_delay max", [line for c, s in setup for line in path_report(c, s)])
    lines += section("finish report_power", ["Corner: slow", "Corner: fast"])
    lines += list(extra)
    report = folder / "6_finish.rpt"
    report.write_text("\n".join(lines) + "\n")
    metrics = folder / "6_report.json"
    metrics.write_text(json.dumps({"finish__timing__setup__ws": min(s for _, s in setup),
                                   "finish__timing__hold__ws": min(s for _, s in hold)}))
    return report, metrics


@pytest.mark.parametrize("setup, hold", [
    ([("slow", 148.69), ("fast", 210.5)], [("fast", 0.20), ("slow", 0.61)]),
    ([("fast", 210.5), ("slow", 148.69)], [("slow", 0.61), ("fast", 0.20)]),
])
def test_worst_slack_over_both_corners_in_either_order(tmp_path, setup, hold):
    assert flow.timing(*write_report(tmp_path, setup, hold)) == (pytest.approx(148.69), pytest.approx(0.20))


def test_negative_slack_is_kept(tmp_path):
    report, metrics = write_report(tmp_path, [("slow", -1.25)], [("fast", -0.04)])
    assert flow.timing(report, metrics) == (pytest.approx(-1.25), pytest.approx(-0.04))


def test_unparsed_slack_line_fails(tmp_path):
    report, metrics = write_report(tmp_path, [("slow", 148.69)], [("fast", 0.2)])
    report.write_text(report.read_text().replace("0.20   slack (MET)", "INF   slack (MET)"))
    with pytest.raises(FlowError, match="unparsed slack line"):
        flow.timing(report, metrics)


def test_report_and_metrics_must_agree(tmp_path):
    report, metrics = write_report(tmp_path, [("slow", 148.69)], [("fast", 0.2)])
    metrics.write_text(json.dumps({"finish__timing__setup__ws": 148.69, "finish__timing__hold__ws": 0.4}))
    with pytest.raises(FlowError, match="hold__ws"):
        flow.timing(report, metrics)


def test_a_corner_missing_from_the_report_fails(tmp_path):
    report, metrics = write_report(tmp_path, [("slow", 148.69)], [("slow", 0.2)])
    report.write_text(report.read_text().replace("Corner: fast", "Corner: typ"))
    with pytest.raises(FlowError, match="fast corner"):
        flow.timing(report, metrics)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.timing(tmp_path / "6_finish.rpt", tmp_path / "6_report.json")
    with pytest.raises(FlowError, match="missing"):
        flow.route_violations(tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.log")


def test_route_violations_counted_and_checked_against_the_log(tmp_path):
    drc = tmp_path / "5_route_drc.rpt"
    log = tmp_path / "5_2_route.log"
    drc.write_text("violation type: Short\n\tsrcs: net1 net2\nviolation type: EOL\n\tsrcs: net3\n")
    log.write_text("[INFO DRT-0199]   Number of violations = 7.\n[INFO DRT-0199]   Number of violations = 2.\n")
    assert flow.route_violations(drc, log) == 2
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(FlowError, match="lists 2 violations"):
        flow.route_violations(drc, log)
    drc.write_text("")
    assert flow.route_violations(drc, log) == 0
    drc.write_text("garbage\n")
    with pytest.raises(FlowError, match="no violation could be read"):
        flow.route_violations(drc, log)


def test_derates_must_be_in_the_final_constraints(tmp_path):
    sdc = tmp_path / "6_final.sdc"
    sdc.write_text("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    flow.derated(sdc)
    sdc.write_text("set_timing_derate -early 0.9500\n")
    with pytest.raises(FlowError, match="-late"):
        flow.derated(sdc)

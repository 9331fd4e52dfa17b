"""Tests of the band-select flow's report reader."""

from pathlib import Path

import pytest

from frolock import flowreport
from frolock.benches import fsm_flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def timing_reports():
    return {corner: case(f"flow_timing_{corner}.log") for corner in flowreport.CORNERS}


def with_slacks(text, setup, hold):
    lines = []
    for line in text.splitlines():
        if line.startswith("setup_slack_ns "):
            line = f"setup_slack_ns {setup:.4f}"
        elif line.startswith("hold_slack_ns "):
            line = f"hold_slack_ns {hold:.4f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_clean_route_reads_zero():
    print("clean route")
    assert flowreport.route_violations(case("flow_route_clean.log"), "") == (0, 0)


def test_dirty_route_reads_its_counts():
    print("route with violations left")
    log = case("flow_route_dirty.log")
    report = case("flow_drc_dirty.rpt")
    assert flowreport.route_log_violations(log) == 3
    assert flowreport.drc_report_violations(report) == 3
    assert flowreport.antenna_violations(log) == 2
    assert flowreport.route_violations(log, report) == (3, 2)


def test_route_stopped_after_two_passes_reads_its_report():
    print("route stopped after two passes")
    log = case("flow_route_iter1.log")
    assert flowreport.route_log_violations(log) == 268
    assert flowreport.drc_report_violations(case("flow_drc_iter1.rpt")) == 268


def test_route_takes_the_larger_count_in_both_orders():
    print("router's log against its report")
    log = case("flow_route_dirty.log")
    report = case("flow_drc_dirty.rpt")
    entries = report.split("violation type: ")
    two = "violation type: ".join(entries[:3])
    assert flowreport.drc_report_violations(two) == 2
    assert flowreport.route_violations(log, two) == (3, 2)
    five = report + "violation type: ".join([""] + entries[1:3])
    assert flowreport.drc_report_violations(five) == 5
    assert flowreport.route_violations(log, five) == (5, 2)


def test_route_reads_the_last_pass():
    print("last count ahead of the last completion")
    log = case("flow_route_dirty.log")
    again = log + "[INFO DRT-0195] Start 0th optimization iteration.\n" \
                  "[INFO DRT-0199]   Number of violations = 7.\n" \
                  "[INFO DRT-0198] Complete detail routing.\n" \
                  "[INFO ANT-0002] Found 1 net violations.\n"
    assert flowreport.route_violations(again, "") == (7, 1)


@pytest.mark.parametrize("log", [
    None,
    "",
    "[INFO DRT-0199]   Number of violations = 0.\n",
    "[INFO DRT-0198] Complete detail routing.\n[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO DRT-0199]   Number of violations = zero.\n[INFO DRT-0198] Complete detail routing.\n"
    "[INFO ANT-0002] Found 0 net violations.\n",
])
def test_route_log_without_a_count_fails(log):
    print("route log without a count")
    with pytest.raises(flowreport.ReportError):
        flowreport.route_violations(log, "")


def test_route_log_without_antenna_check_fails():
    print("route log without an antenna check")
    log = "\n".join(line for line in case("flow_route_clean.log").splitlines()
                    if "ANT-0002" not in line)
    with pytest.raises(flowreport.ReportError):
        flowreport.route_violations(log, "")


@pytest.mark.parametrize("report", [None, "3 violations\n", "\tsrcs: net:_0001_\n"])
def test_garbled_drc_report_fails(report):
    print("garbled DRC report")
    with pytest.raises(flowreport.ReportError):
        flowreport.drc_report_violations(report)


def test_corner_reports_give_their_own_slacks():
    print("slack of each corner")
    slacks, worst = flowreport.worst_slacks(timing_reports())
    assert slacks["slow"] == {"setup_slack_ns": 8.8314, "hold_slack_ns": 0.2203}
    assert slacks["fast"] == {"setup_slack_ns": 9.6518, "hold_slack_ns": 0.2106}
    assert worst == {"setup_slack_ns": 8.8314, "hold_slack_ns": 0.2106}


@pytest.mark.parametrize("slow, fast, expected", [
    ((1.5, -0.25), (2.5, 0.75), (1.5, -0.25)),
    ((2.5, 0.75), (1.5, -0.25), (1.5, -0.25)),
    ((-3.0, 0.5), (4.0, -0.125), (-3.0, -0.125)),
    ((4.0, -0.125), (-3.0, 0.5), (-3.0, -0.125)),
])
def test_worst_slack_in_both_orders(slow, fast, expected):
    print(f"worst of slow {slow} and fast {fast}")
    reports = timing_reports()
    reports["slow"] = with_slacks(reports["slow"], *slow)
    reports["fast"] = with_slacks(reports["fast"], *fast)
    slacks, worst = flowreport.worst_slacks(reports)
    assert slacks["slow"]["setup_slack_ns"] == slow[0]
    assert slacks["fast"]["hold_slack_ns"] == fast[1]
    assert worst == {"setup_slack_ns": expected[0], "hold_slack_ns": expected[1]}


def test_swapped_corner_reports_fail():
    print("a report of the other corner")
    reports = timing_reports()
    reports["slow"], reports["fast"] = reports["fast"], reports["slow"]
    with pytest.raises(flowreport.ReportError):
        flowreport.worst_slacks(reports)


def test_missing_corner_fails():
    print("one corner only")
    reports = timing_reports()
    del reports["fast"]
    with pytest.raises(flowreport.ReportError):
        flowreport.worst_slacks(reports)


def broken(edit):
    text = case("flow_timing_slow.log")
    return edit(text)


@pytest.mark.parametrize("edit", [
    lambda text: None,
    lambda text: "",
    lambda text: text.replace("hold_slack_ns 0.2203\n", ""),
    lambda text: text.replace("hold_slack_ns 0.2203", "hold_slack_ns nan"),
    lambda text: text.replace("hold_slack_ns 0.2203", "hold_slack_ns 0.2203 ns"),
    lambda text: text.replace("hold_slack_ns 0.2203", "hold_slack_ns 0.2203\nhold_slack_ns 0.5"),
    lambda text: text.replace("== end slack\n", ""),
    lambda text: text + "== slack slow\nsetup_slack_ns 1.0\nhold_slack_ns 1.0\n== end slack\n",
    lambda text: text.replace("== end check_setup",
                              "Warning: There is 1 unconstrained endpoint.\n== end check_setup"),
    lambda text: text.replace("loaded_unannotated_drivers 0", "loaded_unannotated_drivers 12"),
    lambda text: text.replace("loaded_unannotated_drivers 0\n", ""),
    lambda text: text.replace("== paths", "[WARNING STA-0366] port 'presetin' not found.\n== paths"),
], ids=["missing", "empty", "no_hold", "nan", "unit", "twice", "unended", "two_sections",
        "unconstrained", "unannotated", "no_annotation", "warning"])
def test_broken_timing_report_fails(edit):
    print("broken timing report")
    reports = timing_reports()
    reports["slow"] = broken(edit)
    with pytest.raises(flowreport.ReportError):
        flowreport.worst_slacks(reports)


def test_writes_into_the_flow_folder_are_found(tmp_path):
    print("writes into the flow folder")
    (tmp_path / "scripts").mkdir()
    (tmp_path / "scripts" / "flow.tcl").write_text("puts flow\n")
    before = fsm_flow.tree_state(tmp_path)
    assert fsm_flow.changed_paths(before, fsm_flow.tree_state(tmp_path)) == []
    (tmp_path / "scripts" / "flow.tcl").write_text("puts changed flow\n")
    (tmp_path / "results").mkdir()
    changed = fsm_flow.changed_paths(before, fsm_flow.tree_state(tmp_path))
    assert str(tmp_path / "scripts" / "flow.tcl") in changed
    assert str(tmp_path / "results") in changed

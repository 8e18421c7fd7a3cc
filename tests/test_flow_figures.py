import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow_figures as ff  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case_text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def corner_report(*sections):
    lines = []
    for corner, setup, hold in sections:
        lines += ["=" * 74, f"finish corner {corner}", "-" * 74,
                  f"worst slack max {setup:.4f}", f"worst slack min {hold:.4f}"]
    return "\n".join(lines) + "\n"


def work_home(tmp_path, slack="flow_corner_slack.rpt", drc="flow_route_drc.rpt", log="flow_route.log"):
    reports = tmp_path / "reports" / ff.RUN_PATH
    logs = tmp_path / "logs" / ff.RUN_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if slack:
        shutil.copy(os.path.join(CASES, slack), reports / "6_corner_slack.rpt")
    if drc:
        shutil.copy(os.path.join(CASES, drc), reports / "5_route_drc.rpt")
    if log:
        shutil.copy(os.path.join(CASES, log), logs / "5_2_route.log")
    return str(tmp_path)


# SLACK
def test_known_report_gives_its_figures():
    slacks = ff.corner_slacks(case_text("flow_corner_slack.rpt"))
    assert ff.worst_slack(slacks, "slow") == pytest.approx(0.7642)
    assert ff.worst_slack(slacks, "fast") == pytest.approx(0.1006)


@pytest.mark.parametrize("setup, hold, worst", [(3.2, -0.4, -0.4), (-1.5, 0.25, -1.5)])
def test_worst_of_setup_and_hold_in_either_order(setup, hold, worst):
    slacks = ff.corner_slacks(corner_report(("slow", setup, hold), ("fast", hold + 10, setup + 10)))
    assert ff.worst_slack(slacks, "slow") == pytest.approx(worst)
    assert ff.worst_slack(slacks, "fast") == pytest.approx(worst + 10)


def test_corners_are_not_mixed():
    slacks = ff.corner_slacks(corner_report(("fast", 9.0, 0.3), ("slow", 2.0, 5.0)))
    assert ff.worst_slack(slacks, "slow") == pytest.approx(2.0)
    assert ff.worst_slack(slacks, "fast") == pytest.approx(0.3)


def test_missing_corner_section_fails():
    slacks = ff.corner_slacks(case_text("flow_corner_slack_no_fast.rpt"))
    with pytest.raises(ff.FlowReportError, match="fast"):
        ff.worst_slack(slacks, "fast")


def test_missing_hold_line_fails():
    slacks = ff.corner_slacks(case_text("flow_corner_slack_no_fast.rpt"))
    with pytest.raises(ff.FlowReportError, match="min missing"):
        ff.worst_slack(slacks, "slow")


def test_unparsed_slack_fails():
    with pytest.raises(ff.FlowReportError, match="not a number"):
        ff.corner_slacks("finish corner slow\nworst slack max INF0\n")


# VIOLATIONS
def test_drc_entries_are_counted():
    assert ff.drc_count(case_text("flow_route_drc.rpt")) == 3
    assert ff.drc_count("") == 0


def test_last_antenna_check_counts():
    log = "[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0002] Found 1 net violations.\n"
    assert ff.antenna_count(log) == 1
    assert ff.antenna_count(case_text("flow_route.log")) == 0


def test_route_log_without_antenna_check_fails():
    with pytest.raises(ff.FlowReportError, match="antenna"):
        ff.antenna_count("[INFO DRT-0199]   Number of violations = 0.\n")


# WHOLE RUN
def test_run_folder_prints_figures(tmp_path, capsys):
    assert ff.main(["flow_figures.py", work_home(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "slack_slow_ns = 0.7642", "slack_fast_ns = 0.1006", "violations = 3"]


@pytest.mark.parametrize("missing", ["slack", "drc", "log"])
def test_missing_report_fails(tmp_path, capsys, missing):
    assert ff.main(["flow_figures.py", work_home(tmp_path, **{missing: None})]) == 1
    assert capsys.readouterr().out == ""


def test_run_folder_with_missing_section_fails(tmp_path):
    assert ff.main(["flow_figures.py", work_home(tmp_path, slack="flow_corner_slack_no_fast.rpt")]) == 1

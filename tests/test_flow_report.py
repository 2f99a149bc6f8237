"""Figures of the OpenROAD run on written reports"""

import json

import pytest

from zammux.flow_report import FlowError, corner_slacks, main, route_violations, violations, worst_slack

# Two entries in the router's format, from an early iteration on the sequencer
DRC_REPORT = """\
violation type: Short
\tsrcs: net:_053_ net:wake_next\\[0\\]
\tbbox = (30.0600, 47.0200) - (30.2000, 47.5000) on Layer met1
violation type: Short
\tsrcs: net:_003_ net:wake_next\\[0\\]
\tbbox = (30.9800, 47.3150) - (31.0700, 47.5450) on Layer met1
"""

SLOW_LOG = """\
[INFO RCX-0443] 170 nets finished
corner slow setup slack 6.9140 ns
corner slow hold slack 0.9364 ns
"""


def write_metrics(path, drc=0, antenna=0):
    path.write_text(json.dumps({"detailedroute__route__drc_errors": drc,
                                "detailedroute__antenna__violating__nets": antenna}))
    return path


def write_work(folder, drc_report="", drc=0, antenna=0, slow=(6.914, 0.9364), fast=(9.007, 0.2893)):
    reports = folder / "reports/sky130hd/seq/base"
    logs = folder / "logs/sky130hd/seq/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(drc_report)
    write_metrics(logs / "5_2_route.json", drc, antenna)
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        (folder / f"sta_{corner}.log").write_text(
            f"corner {corner} setup slack {setup:.4f} ns\ncorner {corner} hold slack {hold:.4f} ns\n")
    return folder


# Routing violations

def test_counts_each_drc_entry(tmp_path):
    print("counting a report of two violations and a clean one")
    report = tmp_path / "drc.rpt"
    report.write_text(DRC_REPORT)
    assert route_violations(report) == 2
    report.write_text("")
    assert route_violations(report) == 0


def test_adds_antenna_to_drc(tmp_path):
    print("adding one antenna violation to two DRC violations")
    report = tmp_path / "drc.rpt"
    report.write_text(DRC_REPORT)
    assert violations(report, write_metrics(tmp_path / "route.json", drc=2, antenna=1)) == (2, 1)


def test_missing_drc_report_fails(tmp_path):
    print("reading a DRC report that is not there")
    with pytest.raises(FlowError, match="no routing DRC report"):
        route_violations(tmp_path / "drc.rpt")


def test_garbled_drc_report_fails(tmp_path):
    print("reading a DRC report with a line of another format")
    report = tmp_path / "drc.rpt"
    report.write_text(DRC_REPORT + "Segmentation fault\n")
    with pytest.raises(FlowError, match="unreadable line"):
        route_violations(report)


def test_report_and_metrics_must_agree(tmp_path):
    print("reading a DRC report that the metrics contradict")
    report = tmp_path / "drc.rpt"
    report.write_text("")
    with pytest.raises(FlowError, match="lists 0 violations and the route metrics 3"):
        violations(report, write_metrics(tmp_path / "route.json", drc=3))


def test_missing_antenna_count_fails(tmp_path):
    print("reading metrics without the antenna count")
    report = tmp_path / "drc.rpt"
    report.write_text("")
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(FlowError, match="antenna__violating__nets is missing"):
        violations(report, metrics)


# Slack

def test_reads_both_checks(tmp_path):
    print("reading the slow corner's slacks")
    log = tmp_path / "sta_slow.log"
    log.write_text(SLOW_LOG)
    assert corner_slacks(log, "slow") == {"setup": pytest.approx(6.914), "hold": pytest.approx(0.9364)}


def test_worst_slack_in_both_orders():
    print("picking the worst slack wherever it lies")
    assert worst_slack({"slow": {"setup": -0.5, "hold": 2.0}, "fast": {"setup": 3.0, "hold": 0.25}}) == -0.5
    assert worst_slack({"slow": {"setup": 3.0, "hold": 0.25}, "fast": {"setup": -0.5, "hold": 2.0}}) == -0.5
    assert worst_slack({"slow": {"setup": 1.0, "hold": 0.4}, "fast": {"setup": 2.0, "hold": 0.3}}) == 0.3


def test_missing_hold_slack_fails(tmp_path):
    print("reading a log that stops before the hold slack")
    log = tmp_path / "sta_slow.log"
    log.write_text(SLOW_LOG.splitlines()[1] + "\n")
    with pytest.raises(FlowError, match="no hold slack at slow"):
        corner_slacks(log, "slow")


def test_unreadable_slack_fails(tmp_path):
    print("reading a slack that is not a number")
    log = tmp_path / "sta_slow.log"
    log.write_text(SLOW_LOG.replace("0.9364", "INF"))
    with pytest.raises(FlowError, match="unreadable hold slack 'INF'"):
        corner_slacks(log, "slow")


def test_slack_of_the_wrong_corner_fails(tmp_path):
    print("reading the fast corner's slacks from the slow corner's log")
    log = tmp_path / "sta_fast.log"
    log.write_text(SLOW_LOG)
    with pytest.raises(FlowError, match="a slack of corner slow in the log of fast"):
        corner_slacks(log, "fast")


# Command

def test_command_prints_figures(tmp_path, capsys):
    print("running the command on a work folder with one antenna violation and a hold miss")
    work = write_work(tmp_path / "work", DRC_REPORT, drc=2, antenna=1, fast=(9.0, -0.125))
    assert main([str(work)]) == 0
    output = capsys.readouterr().out.splitlines()
    assert "violations = 3" in output
    assert "slack_ns = -0.1250" in output


def test_command_fails_without_a_corner(tmp_path, capsys):
    print("running the command on a work folder without the fast corner's log")
    work = write_work(tmp_path / "work")
    (work / "sta_fast.log").unlink()
    assert main([str(work)]) == 1
    captured = capsys.readouterr()
    assert "no timing log for the fast corner" in captured.err
    assert "slack_ns" not in captured.out

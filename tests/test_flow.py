import shutil
from pathlib import Path

import pytest

from laupix import flow

CASES = Path(__file__).parent / "cases" / "flow"


def work_folder(tmp_path, slack_report, route_metrics):
    reports = tmp_path / "reports" / flow.RUN
    logs = tmp_path / "logs" / flow.RUN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / slack_report, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / route_metrics, logs / "5_2_route.json")
    return tmp_path


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines if " = " in line)


def test_known_report():
    slacks = flow.read_slacks(CASES / "slow_setup_fast_hold.rpt")
    assert slacks["slow", "setup_slack_ns"] == 0.4686
    assert slacks["fast", "hold_slack_ns"] == 0.0771
    assert len(slacks) == 4


@pytest.mark.parametrize(
    "report, setup, hold",
    [
        ("slow_setup_fast_hold.rpt", 0.4686, 0.0771),
        ("fast_setup_slow_hold.rpt", -0.05, -0.125),
    ],
)
def test_worse_corner_in_both_orders(report, setup, hold):
    worst = flow.worst_slacks(flow.read_slacks(CASES / report))
    assert worst == {"setup_slack_ns": setup, "hold_slack_ns": hold}


def test_route_violations():
    assert flow.route_violations(CASES / "route_clean.json") == 0
    assert flow.route_violations(CASES / "route_seven.json") == 7


@pytest.mark.parametrize(
    "reader, case, message",
    [
        (flow.read_slacks, "no_fast_hold.rpt", "has no fast hold_slack_ns"),
        (flow.read_slacks, "garbled.rpt", "cannot read 'slow hold_slack_ns worst'"),
        (flow.read_slacks, "absent.rpt", "cannot read the corner slack report"),
        (flow.route_violations, "route_no_total.json", "no count of violations"),
        (flow.route_violations, "route_cut.json", "is not JSON"),
        (flow.route_violations, "absent.json", "cannot read the detailed route metrics"),
    ],
)
def test_bad_input(reader, case, message):
    with pytest.raises(flow.FlowError, match=message):
        reader(CASES / case)


def test_figures_printed(tmp_path, capsys):
    work = work_folder(tmp_path, "fast_setup_slow_hold.rpt", "route_seven.json")
    assert flow.main([str(work)]) == 0
    assert figures(capsys) == {"setup_slack_ns": "-0.0500", "hold_slack_ns": "-0.1250", "route_violations": "7"}


def test_missing_report_fails(tmp_path, capsys):
    work = work_folder(tmp_path, "slow_setup_fast_hold.rpt", "route_clean.json")
    (work / "logs" / flow.RUN / "5_2_route.json").unlink()
    assert flow.main([str(work)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "5_2_route.json" in captured.err

import pathlib
import shutil

import pytest

from matlo import flowreport

CASES = pathlib.Path(__file__).parent / "cases"


def work_tree(tmp_path, slow="flow_corner_met.txt", fast="flow_corner_met.txt",
              drc="flow_route_drc.rpt", log="flow_route.log"):
    """A flow build folder laid out as flow/run.sh leaves it, from the named cases."""
    sta = tmp_path / "sta"
    reports = tmp_path / "reports" / flowreport.RUN
    logs = tmp_path / "logs" / flowreport.RUN
    for folder in (sta, reports, logs):
        folder.mkdir(parents=True)
    for case, target in ((slow, sta / "slow.txt"), (fast, sta / "fast.txt"),
                         (drc, reports / "5_route_drc.rpt"), (log, logs / "5_2_route.log")):
        if case:
            shutil.copy(CASES / case, target)
    return tmp_path


def printed(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


# known answers

def test_corner_figures_read_exactly():
    found = flowreport.corner_figures(CASES / "flow_corner_hold_miss.txt")
    assert found["setup_slack_ns"] == 4.8225
    assert found["hold_slack_ns"] == -0.042
    assert found["cells"] == 122


def test_router_report_counts_each_violation_once():
    assert flowreport.drc_markers(CASES / "flow_route_drc.rpt") == 2
    assert flowreport.drc_markers(CASES / "flow_route_drc_clean.rpt") == 0


def test_last_counts_of_the_log_are_taken():
    log = CASES / "flow_route.log"
    assert flowreport.last_count(flowreport.ROUTER_COUNT, log, "router violations") == 2
    assert flowreport.last_count(flowreport.ANTENNA_COUNT, log, "antenna violations") == 1


def test_whole_run_prints_every_figure(tmp_path, capsys):
    work = work_tree(tmp_path, slow="flow_corner_met.txt", fast="flow_corner_hold_miss.txt")
    assert flowreport.main([str(work)]) == 0
    found = printed(capsys)
    assert found["setup_slack_slow_ns"] == 4.5768
    assert found["hold_slack_slow_ns"] == 0.3152
    assert found["setup_slack_fast_ns"] == 4.8225
    assert found["hold_slack_fast_ns"] == -0.042
    assert found["slack_ns"] == -0.042
    assert found["route_drc"] == 2
    assert found["antenna_nets"] == 1
    assert found["violations"] == 3
    assert found["cells"] == 122


def test_clean_run(tmp_path, capsys):
    work = work_tree(tmp_path, drc="flow_route_drc_clean.rpt", log="flow_route_clean.log")
    assert flowreport.main([str(work)]) == 0
    found = printed(capsys)
    assert found["slack_ns"] == 0.3152
    assert found["violations"] == 0


# worst slack in both orders

@pytest.mark.parametrize("first, second", [
    ("flow_corner_hold_miss.txt", "flow_corner_setup_miss.txt"),
    ("flow_corner_setup_miss.txt", "flow_corner_hold_miss.txt"),
])
def test_worst_is_the_setup_miss_whichever_corner(first, second):
    corners = {"slow": flowreport.corner_figures(CASES / first), "fast": flowreport.corner_figures(CASES / second)}
    assert flowreport.summary(corners, 0, 0)["slack_ns"] == -0.125


@pytest.mark.parametrize("first, second", [
    ("flow_corner_met.txt", "flow_corner_hold_miss.txt"),
    ("flow_corner_hold_miss.txt", "flow_corner_met.txt"),
])
def test_worst_is_the_hold_miss_whichever_corner(first, second):
    corners = {"slow": flowreport.corner_figures(CASES / first), "fast": flowreport.corner_figures(CASES / second)}
    assert flowreport.summary(corners, 0, 0)["slack_ns"] == -0.042


# missing or garbled input

@pytest.mark.parametrize("case", ["flow_corner_untimed.txt", "flow_corner_no_hold.txt", "flow_corner_garbled.txt", "flow_corner_unconstrained.txt"])
def test_bad_corner_file_fails(case):
    with pytest.raises(flowreport.ReportError):
        flowreport.corner_figures(CASES / case)


def test_cut_router_report_fails():
    with pytest.raises(flowreport.ReportError):
        flowreport.drc_markers(CASES / "flow_route_drc_cut.rpt")


@pytest.mark.parametrize("missing", ["slow", "fast", "drc", "log"])
def test_missing_report_prints_nothing(tmp_path, capsys, missing):
    work = work_tree(tmp_path, **{missing: None})
    assert flowreport.main([str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_router_log_and_report_must_agree(tmp_path, capsys):
    work = work_tree(tmp_path, drc="flow_route_drc.rpt", log="flow_route_clean.log")
    assert flowreport.main([str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_log_without_antenna_count_fails(tmp_path, capsys):
    work = work_tree(tmp_path, log="flow_route_no_antenna.log")
    assert flowreport.main([str(work)]) == 1
    assert capsys.readouterr().out == ""

# ------------------------------------------------------------------------------
# test_flow_report.py   figures from the controller's flow reports
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from leeward import flow_report
from leeward.flow_report import FlowReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


@pytest.fixture
def run(tmp_path):
    for corner in flow_report.CORNERS:
        folder = tmp_path / corner
        folder.mkdir()
        shutil.copy(CASES / "timing.rpt", folder)
        shutil.copy(CASES / "constraints.sdc", folder)
    shutil.copy(CASES / "route.json", tmp_path)
    return tmp_path


def folders(run):
    return {corner: run / corner for corner in flow_report.CORNERS}


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_answer(run):
    edit(run / "fast" / "timing.rpt", "0.2651   slack (MET)", "0.1097   slack (MET)")
    result = flow_report.figures(folders(run), run / "route.json")
    assert result["ring_period_ns"] == pytest.approx(0.8)
    assert result["derate_pct"] == pytest.approx(5.0)
    assert result["setup_slack_slow_ns"] == pytest.approx(0.2815)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.2651)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.1097)
    assert result["pulse_width_slack_fast_ns"] == pytest.approx(0.1409)
    assert result["reset_slack_slow_ns"] == pytest.approx(0.145)
    assert result["route_violations"] == 0
    assert result["logic_cells"] == 896
    assert result["die_width_um"] == pytest.approx(222.89)


def test_printed_figures(run, capsys):
    arguments = [f"--corner={corner}={folder}" for corner, folder in folders(run).items()]
    assert flow_report.main(arguments + ["--route", str(run / "route.json")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "setup_slack_fast_ns = 0.2815" in printed
    assert "route_violations = 0" in printed


@pytest.mark.parametrize("first, second", [("0.1200", "-0.0400"), ("-0.0400", "0.1200")])
def test_worst_of_two_either_order(first, second):
    lines = [f"  {first}   slack (MET)", "", f"  {second}   slack (VIOLATED)"]
    assert flow_report.worst_slack(lines, "setup") == pytest.approx(-0.04)


def test_worst_setup_path_second_in_the_report(run):
    edit(run / "slow" / "timing.rpt", "0.2815   slack (MET)", "7.0000   slack (MET)")
    edit(run / "slow" / "timing.rpt", "6.1395   slack (MET)", "0.1000   slack (MET)")
    result = flow_report.figures(folders(run), run / "route.json")
    assert result["setup_slack_slow_ns"] == pytest.approx(0.1)
    assert result["setup_slack_fast_ns"] == pytest.approx(0.2815)


def test_worst_reset_slack_is_removal_when_lower(run):
    edit(run / "slow" / "timing.rpt", "0.5607   slack (MET)", "-0.0200   slack (VIOLATED)")
    result = flow_report.figures(folders(run), run / "route.json")
    assert result["reset_slack_slow_ns"] == pytest.approx(-0.02)
    assert result["reset_slack_fast_ns"] == pytest.approx(0.145)


def test_longest_period_of_the_corners(run):
    edit(run / "fast" / "constraints.sdc", "-period 0.8000", "-period 0.9000")
    assert flow_report.figures(folders(run), run / "route.json")["ring_period_ns"] == 0.9


# ------------------------------------------------------------------------------
# Reports that must fail
# ------------------------------------------------------------------------------

def test_missing_section(run):
    edit(run / "slow" / "timing.rpt", "==== removal ====", "==== removed ====")
    with pytest.raises(FlowReportError, match="removal"):
        flow_report.figures(folders(run), run / "route.json")


def test_garbled_slack_line(run):
    edit(run / "fast" / "timing.rpt", "0.1409   slack (MET)", "0.14O9   slack (MET)")
    with pytest.raises(FlowReportError, match="unparsed"):
        flow_report.figures(folders(run), run / "route.json")


def test_no_paths(run):
    edit(run / "slow" / "timing.rpt", "==== hold ====\n", "==== hold ====\nNo paths found.\n")
    with pytest.raises(FlowReportError, match="no paths"):
        flow_report.figures(folders(run), run / "route.json")


def test_section_without_slack():
    with pytest.raises(FlowReportError, match="no slack"):
        flow_report.worst_slack(["Path Group: ring_clk", ""], "setup")


def test_unclocked_register(run):
    edit(run / "fast" / "timing.rpt", "==== setup_check ====\n",
         "==== setup_check ====\nWarning: There is 1 unclocked register/latch pin.\n"
         "  u_div.u_t1.q$_DFF_PN0_/CLK\n")
    with pytest.raises(FlowReportError, match="unclocked"):
        flow_report.figures(folders(run), run / "route.json")


def test_missing_input_delay_on_a_data_input(run):
    edit(run / "slow" / "timing.rpt", "  test_en\n", "  test_en\n  start\n")
    with pytest.raises(FlowReportError, match="start"):
        flow_report.figures(folders(run), run / "route.json")


def test_missing_corner(run):
    with pytest.raises(FlowReportError, match="fast"):
        flow_report.figures({"slow": run / "slow"}, run / "route.json")


def test_missing_report(run):
    (run / "fast" / "timing.rpt").unlink()
    with pytest.raises(FlowReportError, match="missing"):
        flow_report.figures(folders(run), run / "route.json")


def test_missing_late_derate(run):
    edit(run / "slow" / "constraints.sdc", "set_timing_derate -late 1.0500\n", "")
    with pytest.raises(FlowReportError, match="derate"):
        flow_report.figures(folders(run), run / "route.json")


def test_route_metric_missing(run):
    (run / "route.json").write_text('{"detailedroute__route__wirelength": 18410}')
    with pytest.raises(FlowReportError, match="drc_errors"):
        flow_report.figures(folders(run), run / "route.json")


def test_failure_prints_no_figure(run, capsys):
    (run / "route.json").write_text("{")
    arguments = [f"--corner={corner}={folder}" for corner, folder in folders(run).items()]
    assert flow_report.main(arguments + ["--route", str(run / "route.json")]) == 1
    assert capsys.readouterr().out == ""

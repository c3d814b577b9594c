import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import run as flow  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def swapped(text):
    """The two corners' names exchanged, lines in reverse order."""
    text = text.replace("slow", "@").replace("fast", "slow").replace("@", "fast")
    return "\n".join(reversed(text.splitlines())) + "\n"


@pytest.mark.parametrize("text", [case("flow_slack_small.txt"),
                                  swapped(case("flow_slack_small.txt"))])
def test_worst_slack_over_both_corners(text):
    worst = flow.corner_slack(text)
    # setup: slow -0.1234 against fast 0.5678; hold: slow 0.0812 against fast 0.0406
    assert worst["setup"] == pytest.approx(-0.1234, abs=1e-9)
    assert worst["hold"] == pytest.approx(0.0406, abs=1e-9)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("time unit ns", "time unit ps"),
    lambda t: t.replace("time unit ns\n", ""),
    lambda t: t.replace("corner fast hold 0.0406\n", ""),
    lambda t: t.replace("corner slow setup -0.1234", "corner slow setup 1000000000000000019884624838656.0000"),
    lambda t: t + "corner slow setup 0.3\n",
    lambda t: t + "worst slack max 0.3\n",
    lambda t: "",
])
def test_incomplete_slack_report_fails(edit):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(edit(case("flow_slack_small.txt")))


def test_garbled_slack_report_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.corner_slack(case("flow_slack_garbled.txt"))


def test_route_violations_are_the_last_count():
    assert flow.route_violations(case("flow_route_small.log"), case("flow_drc_small.rpt")) == 2


@pytest.mark.parametrize("log, drc", [
    ("", "flow_drc_small.rpt"),
    ("[INFO DRT-0199]   Number of violations = 0.\n", "flow_drc_small.rpt"),
    ("flow_route_small.log", None),
])
def test_route_violations_unread_or_inconsistent_fail(log, drc):
    log = case(log) if log.endswith(".log") else log
    with pytest.raises(flow.FlowError):
        flow.route_violations(log, case(drc) if drc else "")


def test_area_and_cells_from_the_final_report():
    text = case("flow_report_small.txt")
    assert flow.design_area(text) == pytest.approx(49830.7)
    # fillers aside: 12735 - 9076
    assert flow.cell_count(text) == 3659


@pytest.mark.parametrize("text", ["", "Design area 49830.7 um^2\n",
                                  "Design area many um^2 61% utilization.\n"])
def test_unread_area_fails(text):
    with pytest.raises(flow.FlowError):
        flow.design_area(text)


def test_unread_cell_report_fails():
    text = case("flow_report_small.txt").replace("  Total ", "  Sum ")
    with pytest.raises(flow.FlowError):
        flow.cell_count(text)


def test_power_at_each_corner():
    text = case("flow_power_small.rpt")
    assert flow.total_power(text, "fast") == pytest.approx(9.23e-3)
    assert flow.total_power(text, "slow") == pytest.approx(6.03e-3)


def test_power_of_a_missing_corner_fails():
    text = case("flow_power_small.rpt").replace("Corner: fast", "Corner: typ")
    with pytest.raises(flow.FlowError):
        flow.total_power(text, "fast")


def test_derates_in_the_final_sdc():
    flow.derates_applied(case("flow_sdc_small.sdc"))


@pytest.mark.parametrize("old, new", [("-early 0.9500", "-early 0.9000"),
                                      ("set_timing_derate -late 1.0500\n", ""),
                                      ("-early 0.9500", "-early 1.0500")])
def test_missing_or_wrong_derate_fails(old, new):
    with pytest.raises(flow.FlowError):
        flow.derates_applied(case("flow_sdc_small.sdc").replace(old, new))


def work_folder(tmp_path):
    tail = pathlib.Path(flow.PLATFORM) / flow.DESIGN / "base"
    for kind, name, case_name in [
            ("results", "6_1_fill.sdc", "flow_sdc_small.sdc"),
            ("reports", "6_corner_slack.rpt", "flow_slack_small.txt"),
            ("logs", "6_report.log", "flow_report_small.txt"),
            ("reports", "6_finish.rpt", "flow_power_small.rpt"),
            ("logs", "5_2_route.log", "flow_route_small.log"),
            ("reports", "5_route_drc.rpt", "flow_drc_small.rpt")]:
        folder = tmp_path / kind / tail
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case_name, folder / name)
    return tmp_path


def test_figures_of_a_run(tmp_path):
    values = flow.figures(work_folder(tmp_path))
    assert values["route_violations"] == 2
    assert values["setup_slack_ns"] == pytest.approx(-0.1234)
    assert values["hold_slack_ns"] == pytest.approx(0.0406)
    assert values["logic_power_mw"] == pytest.approx(9.23)
    assert values["logic_power_slow_mw"] == pytest.approx(6.03)
    lines = flow.report(values)
    assert "setup_slack_ns = -0.1234" in lines
    assert "cell_count = 3659" in lines


def test_missing_report_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "reports" / flow.PLATFORM / flow.DESIGN / "base" / "6_corner_slack.rpt").unlink()
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.figures(work)


def test_flow_without_orfs_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.run_flow(tmp_path)

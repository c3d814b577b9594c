import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "tools"))
import crossings  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
CONFIG = CASES / "crossings_small.toml"


def lines_of(bench, folder="crossings_small"):
    names = crossings.crossing_names(CONFIG)
    runs = crossings.read_runs(CASES / folder, names)
    table = crossings.bench_lines(bench, runs[bench], names, crossings.config_rows(CONFIG))
    return {(line[0], line[1]): line[2:] for line in table}


def test_known_logs_give_known_cells():
    pfdcp = lines_of("pfdcp")
    assert pfdcp[("spe_ps", "spe")] == ["<= 30 ps", "24.7", "**missed** 31.2"]
    assert pfdcp[("spur_dbc", "spur_stretch")] == ["<= -45 dBc (stretch)", "-96.3", "**missed** -42.5"]
    assert pfdcp[("icp_ua", "")] == ["", "300.1", "**missing**"]
    assert pfdcp[("t_edge", "")] == ["", "1.2e-09..3.4e-09", "1.3e-09..3.5e-09"]


def test_mismatch_rows_are_left_out():
    assert ("spe_ps", "spe_mismatch") not in lines_of("pfdcp")


def test_row_without_verdict_is_never_a_pass():
    assert lines_of("pfdcp")[("spur_dbc", "spur")] == ["<= -40 dBc", "-96.3", "**no verdict**"]


def test_failed_and_absent_runs():
    force = lines_of("force")
    assert force[("force_settle_ns", "force_settle")] == ["<= 300 ns", "**not measured**", "not run"]


def test_cpu_seconds_add_user_and_system():
    runs = crossings.read_runs(CASES / "crossings_small", ["cold", "hot"])
    assert runs["pfdcp"]["cold"].cpu_seconds == pytest.approx(17.25)
    assert runs["pfdcp"]["hot"].exit_status == 1
    assert runs["osc"]["cold"] is None


def test_garbled_figure_fails():
    with pytest.raises(SystemExit):
        lines_of("pfdcp", "crossings_garbled")


def test_log_without_an_end_fails():
    with pytest.raises(SystemExit):
        lines_of("pfdcp", "crossings_unended")


def test_folder_without_logs_fails(tmp_path):
    with pytest.raises(SystemExit):
        crossings.generate(tmp_path, CONFIG)


def test_document_gets_the_tables_between_its_markers(tmp_path, monkeypatch):
    document = tmp_path / "crossings.rst"
    document.write_text(f"Crossings\n=========\n\n{crossings.BEGIN}\nstale table\n{crossings.END}\n\nFindings\n")
    monkeypatch.setattr(crossings, "CONFIG", CONFIG)
    monkeypatch.setattr(sys, "argv", ["crossings.py", str(CASES / "crossings_small"), str(document)])
    crossings.main()
    text = document.read_text()
    assert "stale table" not in text and text.endswith("Findings\n")
    assert "commit 1234abc" in text and "**missed** 31.2" in text


def test_missing_markers_fail(tmp_path, monkeypatch):
    document = tmp_path / "crossings.rst"
    document.write_text("no markers here\n")
    monkeypatch.setattr(sys, "argv", ["crossings.py", str(CASES / "crossings_small"), str(document)])
    with pytest.raises(SystemExit):
        crossings.main()


def test_figures_cut_from_the_summary_come_from_the_deck_log():
    div = lines_of("div")
    assert div[("f_top_ghz", "")] == ["", "6.6..6.6123", "not run"]
    assert div[("mc_settle_ps", "mc_settle")] == ["<= 450 ps", "442.29", "not run"]
    assert div[("div_next", "")] == ["", "none", "not run"]


def test_deck_log_that_disagrees_with_the_summary_fails():
    with pytest.raises(SystemExit):
        lines_of("div", "crossings_short_log")


def test_run_without_a_summary_is_a_failed_run():
    names = crossings.crossing_names(CONFIG)
    runs = crossings.read_runs(CASES / "crossings_small", names)
    assert "there is no bench qdiv" in runs["qdiv"]["hot"].fault
    text = crossings.bench_table("qdiv", runs["qdiv"], names, crossings.config_rows(CONFIG))
    assert "At hot the run failed" in text and "The run at cold was not made" in text


def test_samples_give_ranges_and_verdicts():
    run = crossings.read_samples_log(CASES / "crossings_small" / "widedet.slow_samples.txt")
    assert run.figures["widedet_trip_up_ps"] == "47.3..52.5"
    assert run.more == 3 and run.cpu_seconds == pytest.approx(103.0)
    lines = crossings.bench_lines("widedet", {"slow": run}, ["slow"], crossings.config_rows(CONFIG))
    table = {(line[0], line[1]): line[2:] for line in lines}
    assert table[("widedet_lock_wide", "widedet_lock")] == ["<= 0", "**missed** 0..1"]


def test_samples_table_is_written():
    text = crossings.generate(CASES / "crossings_small", CONFIG)
    assert "widedet, mismatch samples at slow" in text and "47.3..52.5" in text


def test_failed_samples_are_said():
    run = crossings.read_samples_log(CASES / "crossings_samples_failed" / "widedet.slow_samples.txt")
    assert run.more == 1 and "5 of 20 samples gave no figures" in run.fault
    text = crossings.samples_table(run, crossings.config_rows(CONFIG))
    assert "**Not every sample ran**" in text and "1 summaries" in text


def test_whole_samples_say_nothing_failed():
    run = crossings.read_samples_log(CASES / "crossings_small" / "widedet.slow_samples.txt")
    assert not run.fault
    assert "Not every sample ran" not in crossings.samples_table(run, crossings.config_rows(CONFIG))


@pytest.mark.parametrize("folder", ["crossings_samples_garbled", "crossings_samples_unended", "crossings_garbled"])
def test_bad_or_missing_samples_log_fails(folder):
    with pytest.raises(SystemExit):
        crossings.read_samples_log(CASES / folder / "widedet.slow_samples.txt")

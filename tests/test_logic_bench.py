import os
import pathlib
import shutil

import pytest

from tsuqa import logic


def test_figure_is_read_from_its_line():
    text = "case a: pass\nreset_unknown_outputs = 3\n"
    assert logic.parse_figure(text, "reset_unknown_outputs") == 3


@pytest.mark.parametrize("text", ["", "reset_unknown_outputs = x\n",
                                  "reset_unknown_outputs = -1\n", "unknown_outputs = 0\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(RuntimeError):
        logic.parse_figure(text, "reset_unknown_outputs")


def case(name, passed):
    return {"name": name, "passed": passed, "notes": []}


@pytest.mark.parametrize("order", [0, 1])
def test_calfail_needs_every_reach_case(order):
    cases = [case("reach_slow_low_1", True), case("reach_fast_high_3", False)]
    if order:
        cases.reverse()
    assert logic.calfail_flagged(cases) == 0
    assert logic.calfail_flagged([case("reach_slow_low_1", True)]) == 1
    assert logic.calfail_flagged([case("cold_tt_m16", True)]) == 0


def test_report_counts_failures():
    cases = [case("cold_tt_m16", True), case("kvco_0", False), case("reach_tt_low_1", True)]
    cases[0].update(lock_time_s=13.7e-6, vctrl_v=0.6487)
    lines = logic.report(cases, 0)
    assert "cases = 3" in lines
    assert "failed_cases = 1" in lines
    assert "calfail_flagged = 1" in lines
    assert "lock_time_us_tt_m16 = 13.700" in lines
    assert "case kvco_0: FAIL" in lines


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_reset_test_counts_an_unreset_output(tmp_path):
    assert logic.reset_test(tmp_path) == 0
    sources = logic.rtl_sources()
    broken = tmp_path / "ctrl_fcnt.sv"
    text = sources[3].read_text()
    assert "      gate       <= 1'b0;\n      clr        <= 1'b0;\n" in text
    broken.write_text(text.replace("      gate       <= 1'b0;\n      clr        <= 1'b0;\n",
                                   "      clr        <= 1'b0;\n", 1))
    sources[3] = broken
    assert logic.reset_test(tmp_path, sources) == 1


def test_cold_start_needs_its_parameter_file(tmp_path):
    from model import coldstart
    with pytest.raises(RuntimeError):
        coldstart.coldstart(tmp_path / "missing.json", tmp_path)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_cold_start_locks_on_the_typical_fit(tmp_path):
    from model import coldstart
    folder = pathlib.Path(os.environ.get("TSUQA_CASES_DIR", "tests/cases"))
    runs = coldstart.coldstart(folder / "corner_tt.json", tmp_path)
    assert sorted(runs) == [14, 15, 16]
    for m, run in runs.items():
        assert run["locked"] == 1 and run["cal_fail"] == 0
        assert 5e-6 < run["lock_time_s"] < 20e-6
        assert 0.35 < run["vctrl_v"] < 0.85
    assert runs[14]["code"] < runs[16]["code"]


def test_listed_misses_are_kept_apart(tmp_path):
    listed = tmp_path / "listed.txt"
    listed.write_text("# comment\nkvco_0 the gain window\n")
    misses = logic.listed_misses(listed)
    assert misses == {"kvco_0": "the gain window"}
    cases = [case("kvco_0", False), case("cold_tt_m16", False), case("reach_tt_low_1", True)]
    lines = logic.report(cases, 0, misses)
    assert "failed_cases = 2" in lines
    assert "listed_misses = 1" in lines
    assert "unlisted_failed_cases = 1" in lines
    assert logic.unlisted_failures(list(reversed(cases)), misses) == 1


@pytest.mark.parametrize("results", [[case("kvco_0", True)], [case("cold_tt_m16", False)]])
def test_listed_miss_that_passes_or_is_missing_fails(results):
    with pytest.raises(RuntimeError):
        logic.unlisted_failures(results, {"kvco_0": "reason"})


def test_listed_miss_without_reason_fails(tmp_path):
    listed = tmp_path / "listed.txt"
    listed.write_text("kvco_0\n")
    with pytest.raises(RuntimeError):
        logic.listed_misses(listed)


def test_committed_list_reads():
    assert "relock_limit" not in logic.listed_misses()

import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "tools"))
import datasheet  # noqa: E402

CASE = pathlib.Path(__file__).parent / "cases" / "datasheet_run"
RUN = "CI run of test"


@pytest.fixture
def case(monkeypatch):
    monkeypatch.chdir(CASE)
    return CASE


def rows_of(case, build=None, own=False):
    pending = datasheet.pending_keys(case / "signoff" / "pending")
    rows = datasheet.performance_rows(build or case / "run", case / "signoff" / "tsuqa.toml",
                                      RUN, pending, own)
    return {row[0]: dict(zip(datasheet.PERFORMANCE_HEADER, row)) for row in rows}


def copy_run(case, tmp_path):
    shutil.copytree(case / "run", tmp_path / "run")
    return tmp_path / "run"


def run_without(case, tmp_path, row):
    """A copy of the run whose values.csv has no lines of the row."""
    build = copy_run(case, tmp_path)
    values = build / "tsuqa" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith(row)))
    return build


def test_max_and_min_rows_take_the_worst_in_either_order(case):
    rows = rows_of(case)
    for name in ("lock_corners", "lock_early"):
        assert rows[name]["Figure"] == "24.7 ps"
        assert rows[name]["Corner"] == "slow"
        assert rows[name]["Status"] == "met"
    for name in ("lock_start", "lock_early_start"):
        assert rows[name]["Figure"] == "98 ps"
        assert rows[name]["Corner"] == "fast"
        assert rows[name]["Status"] == "missed"
    assert rows["bw_low"]["Figure"] == "3.1 MHz"
    assert rows["quad_duty"]["Figure"] == "53.4 %"
    assert rows["quad_duty"]["Corner"] == "tt sample 2"


def test_source_run_and_limit_words(case):
    rows = rows_of(case)
    assert rows["lock_corners"]["Source"] == "extracted qdiv, schematic rest"
    assert rows["bw_low"]["Source"] == "model"
    assert rows["flow_setup"]["Source"] == "configured"
    assert rows["flow_setup"]["Figure"] == "1.282 ns"
    assert rows["lock_start"]["Limit"] == ">= 100 ps"
    assert {row["Run"] for row in rows.values()} == {RUN}


def test_pending_row_is_listed_and_stretch_is_marked(case):
    rows = rows_of(case, own=True)
    assert list(rows) == ["first_charge", "icp_seen"]
    assert rows["first_charge"]["Figure"] == "0.661"
    assert rows["first_charge"]["Status"] == "missed, listed"
    assert rows["icp_seen"]["Status"] == "met"
    assert rows["icp_seen"]["Corner"] == "tt, fast"
    assert rows_of(case)["rj_stretch"]["Status"] == "missed, stretch"


def test_missing_values_fail(case, tmp_path):
    with pytest.raises(SystemExit, match="values.csv"):
        rows_of(case, tmp_path)


def test_garbled_value_fails(case, tmp_path):
    build = copy_run(case, tmp_path)
    values = build / "tsuqa" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("lock_start,fast,98.0", "lock_start,fast,9x8"))
    with pytest.raises(SystemExit, match="unparsed"):
        rows_of(case, build)


def test_row_without_a_value_fails(case, tmp_path):
    build = run_without(case, tmp_path, "icp_seen")
    with pytest.raises(SystemExit, match="icp_seen"):
        rows_of(case, build, own=True)


def test_listed_row_without_a_value_is_said(case, tmp_path):
    build = run_without(case, tmp_path, "first_charge")
    row = rows_of(case, build, own=True)["first_charge"]
    assert row["Figure"] == "none" and row["Status"] == "no figure, listed"


def test_stretch_row_without_a_value_fails_unless_its_figure_is_listed(case, tmp_path):
    build = run_without(case, tmp_path, "rj_stretch")
    with pytest.raises(SystemExit, match="rj_stretch"):
        rows_of(case, build)


def test_logic_figures_from_the_flow_log(case, tmp_path):
    rows = datasheet.logic_rows(case / "run", RUN)
    assert rows == [["Cell area (logic_area_um2)", "48524.0 um^2", RUN],
                    ["Cells, fill aside (cell_count)", "3651", RUN],
                    ["Power at the fast Liberty corner (logic_power_mw)", "8.530 mW", RUN],
                    ["Power at the slow Liberty corner (logic_power_slow_mw)", "5.570 mW", RUN]]
    build = copy_run(case, tmp_path)
    log = build / "tsuqa" / "spec" / "flow" / "tt" / "command.log"
    text = log.read_text()
    log.write_text(text.replace("cell_count = 3651", "cell_count = many"))
    with pytest.raises(SystemExit, match="cell_count"):
        datasheet.logic_rows(build, RUN)
    log.write_text(text.replace("logic_power_slow_mw = 5.570\n", ""))
    with pytest.raises(SystemExit, match="logic_power_slow_mw"):
        datasheet.logic_rows(build, RUN)
    log.unlink()
    with pytest.raises(SystemExit, match="command.log"):
        datasheet.logic_rows(build, RUN)


def test_block_power_rows_and_unmapped_groups(case, tmp_path, capsys):
    rows = {row[0]: row[2] for row in datasheet.block_rows(case / "run", RUN)}
    assert rows["vco"] == "3.912"
    assert rows["cmlbuf, spine (Xbufi, Xbufq)"] == "9.61"
    assert rows["cmlbuf, feedback and dummy (Xbuffb, Xbufdum)"] == "2.25"
    assert rows["Analog core, the sum"] == "23.72"
    assert rows["cp"] == "1.31"
    assert "p_lpf_mw" in capsys.readouterr().out
    build = copy_run(case, tmp_path)
    log = build / "tsuqa" / "spec" / "blockpower" / "tt" / "run.log"
    log.write_text(log.read_text().replace("p_cp_mw = 1.31\n", ""))
    with pytest.raises(SystemExit, match="p_cp_mw"):
        datasheet.block_rows(build, RUN)
    log.write_text(log.read_text() + "p_vco_mw = 4.1\n")
    with pytest.raises(SystemExit, match="twice"):
        datasheet.block_rows(build, RUN)
    log.unlink()
    with pytest.raises(SystemExit, match="run.log"):
        datasheet.block_rows(build, RUN)


def test_whole_datasheet_and_its_placeholders(case, tmp_path, capsys):
    document = tmp_path / "datasheet.rst"
    document.write_text((case / "datasheet.rst").read_text())
    datasheet.main([str(case / "run"), str(document), RUN])
    text = document.read_text()
    assert "   * - lock_early_start\n" in text and "     - 23.72\n" in text
    assert datasheet.PLACEHOLDER not in text

    # without the blockpower run only the power table keeps placeholders
    build = copy_run(case, tmp_path)
    (build / "tsuqa" / "spec" / "blockpower" / "tt" / "run.log").unlink()
    with pytest.raises(SystemExit, match="run.log"):
        datasheet.main([str(build), str(document), RUN])
    datasheet.main(["--no-blockpower", str(build), str(document), RUN])
    assert "left as (final run)" in capsys.readouterr().out
    text = document.read_text()
    power = text.split(datasheet.begin("power"))[1].split(datasheet.end("power"))[0]
    assert power.count(datasheet.PLACEHOLDER) == 2 * len(datasheet.BLOCKS)
    assert text.count(datasheet.PLACEHOLDER) == 2 * len(datasheet.BLOCKS)


def test_placeholder_outside_the_tables_fails(case, tmp_path):
    document = tmp_path / "datasheet.rst"
    document.write_text((case / "datasheet.rst").read_text() + "\nArea: (final run)\n")
    before = document.read_text()
    with pytest.raises(SystemExit, match="final run"):
        datasheet.main([str(case / "run"), str(document), RUN])
    assert document.read_text() == before


def test_missing_markers_fail(case, tmp_path):
    document = tmp_path / "datasheet.rst"
    document.write_text((case / "datasheet.rst").read_text().replace(datasheet.end("logic"), ""))
    with pytest.raises(SystemExit, match="marker"):
        datasheet.main([str(case / "run"), str(document), RUN])


def test_table_without_a_cell_fails():
    with pytest.raises(SystemExit, match="empty"):
        datasheet.list_table([50, 50], ["Figure", "Value"], [["area", " "]])


def test_held_at_follows_the_configuration():
    limits = {"corner": [{"name": "tt"}, {"name": "slow"}, {"name": "fast"}]}
    config = {"bench": [{"name": "flow", "no_corners": "own corners"}, {"name": "pdcore"}]}
    assert datasheet.held_text({"figure": "pdcore.x"}, config, limits) == "tt, slow, fast"
    assert datasheet.held_text({"figure": "pdcore.x", "corners": ["tt"]}, config,
                               limits) == "tt"
    assert datasheet.held_text({"figure": "pdcore.x", "samples": 20}, config,
                               limits) == "20 mismatch samples at tt"
    assert datasheet.held_text({"figure": "flow.x"}, config, limits) is None


def test_stale_held_at_fails(case, monkeypatch):
    monkeypatch.setitem(datasheet.ROWS, "lock_corners",
                        (datasheet.ROWS["lock_corners"][0], "tt"))
    with pytest.raises(SystemExit, match="held at"):
        rows_of(case)

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "tools"))
import results  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def test_worst_takes_the_failing_side_in_either_order():
    spec = {"max": 30}
    assert results.worst(spec, [(24.7, "tt", ""), (31.2, "slow", "")])[1] == "slow"
    assert results.worst(spec, [(31.2, "slow", ""), (24.7, "tt", "")])[1] == "slow"
    spec = {"min": 6.56}
    assert results.worst(spec, [(6.98, "tt", ""), (6.50, "fast", "")])[0] == 6.50
    assert results.worst(spec, [(6.50, "fast", ""), (6.98, "tt", "")])[0] == 6.50
    window = {"min": 47, "max": 53}
    assert results.worst(window, [(49.9, "", ""), (46.5, "", ""), (53.4, "", "")])[0] == 46.5


def test_table_marks_met_missed_and_not_built():
    lines = results.table(CASES / "values_small.csv")
    rows = {line.split("|")[1].strip(): line for line in lines}
    assert "31.2 ps" in rows["spe"] and rows["spe"].endswith("| missed |")
    assert "6.5 GHz" in rows["osc_high"] and "missed" in rows["osc_high"]
    assert "53.4 %" in rows["quad_duty"] and "missed" in rows["quad_duty"]
    assert rows["flow_drc"].endswith("| no figure |")


def test_row_of_a_bench_not_in_the_configuration_is_not_built(tmp_path):
    root = pathlib.Path(__file__).parents[1]
    text = (root / "signoff" / "tsuqa.toml").read_text()
    text = text.replace('include = "signoff/tsuqa.limits.toml"',
                        f'include = "{root / "signoff" / "tsuqa.limits.toml"}"')
    text = text.replace('name = "flow"', 'name = "flow_elsewhere"')
    config = tmp_path / "tsuqa.toml"
    config.write_text(text)
    lines = results.table(CASES / "values_small.csv", config)
    rows = {line.split("|")[1].strip(): line for line in lines}
    assert rows["flow_drc"].endswith("| not built |")


def test_garbled_value_fails():
    with pytest.raises(SystemExit):
        results.table(CASES / "values_garbled.csv")


def test_missing_markers_fail(tmp_path, monkeypatch):
    readme = tmp_path / "README.md"
    readme.write_text("no markers here\n")
    monkeypatch.setattr(results, "tables", lambda build: "| a table |")
    monkeypatch.setattr(sys, "argv", ["results.py", str(tmp_path), str(readme)])
    with pytest.raises(SystemExit):
        results.main()


def test_drawn_cells_named_in_the_run():
    assert results.netlist_text("schematic", ["qdiv"]) == "extracted qdiv, schematic rest"
    assert results.netlist_text("schematic", []) == "schematic"
    assert results.netlist_text("layout", ["qdiv"]) == "extracted qdiv"
    deck = {"name": "osc", "deck": str(CASES / "deck_with_qdiv.sp")}
    assert results.holds_drawn(deck, ["qdiv"]) == ["qdiv"]
    assert results.holds_drawn(dict(deck, deck=str(CASES / "deck_without_qdiv.sp")),
                               ["qdiv"]) == []
    assert results.holds_drawn({"command": "x", "cell": ["vco", "qdiv"]}, ["qdiv"]) == ["qdiv"]
    with pytest.raises(SystemExit):
        results.holds_drawn({"name": "gone", "deck": str(CASES / "none.sp")}, ["qdiv"])


def test_area_rows_from_the_report(tmp_path):
    (tmp_path / "report.json").write_text('{"figures": {"qdiv.area_um2": 6504.1356}}')
    rows = results.areas(tmp_path / "report.json", "qdiv sign-off: ")
    assert rows == ["| qdiv area | | 6504.1 um^2 | qdiv sign-off: lvs, extracted | drawn |"]
    (tmp_path / "report.json").write_text('{"verdict": "FAIL"}')
    with pytest.raises(SystemExit):
        results.areas(tmp_path / "report.json", "")


def test_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit):
        results.table(tmp_path / "values.csv")


def test_tables_hold_every_configuration_and_the_area(tmp_path):
    for name in ("tsuqa", "qdiv"):
        (tmp_path / name / "spec").mkdir(parents=True)
    (tmp_path / "tsuqa" / "spec" / "values.csv").write_text(
        (CASES / "values_small.csv").read_text())
    (tmp_path / "qdiv" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "quad_spacing,tt sample 3,1.2,deg,layout\nquad_spacing,slow sample 9,3.4,deg,layout\n")
    (tmp_path / "qdiv" / "report.json").write_text('{"figures": {"qdiv.area_um2": 6662.7}}')
    lines = results.tables(tmp_path).splitlines()
    qdiv = [line for line in lines if "qdiv sign-off: qdiv," in line]
    assert qdiv == ["| quad_spacing | <= 3 deg | 3.4 deg | qdiv sign-off: qdiv, slow sample 9, "
                    "extracted qdiv | missed |"]
    assert "| qdiv area | | 6662.7 um^2 | qdiv sign-off: lvs, extracted | drawn |" in lines
    assert lines.index(qdiv[0]) > max(k for k, line in enumerate(lines) if "| spe |" in line)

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
    text = results.table(CASES / "values_small.csv")
    rows = {line.split("|")[1].strip(): line for line in text.splitlines()[2:]}
    assert "31.2 ps" in rows["spe"] and rows["spe"].endswith("| missed |")
    assert "6.5 GHz" in rows["osc_high"] and "missed" in rows["osc_high"]
    assert "53.4 %" in rows["quad_duty"] and "missed" in rows["quad_duty"]
    assert rows["flow_drc"].endswith("| not built |")


def test_garbled_value_fails():
    with pytest.raises(SystemExit):
        results.table(CASES / "values_garbled.csv")


def test_missing_markers_fail(tmp_path, monkeypatch):
    readme = tmp_path / "README.md"
    readme.write_text("no markers here\n")
    monkeypatch.setattr(sys, "argv", ["results.py", str(CASES / "values_small.csv"), str(readme)])
    with pytest.raises(SystemExit):
        results.main()

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import area  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def test_area_two_devices():
    library = area.read_library([CASES / "area_pair.sp"])
    pair = area.subcircuit_area(library, "area_pair")
    # 10 um x 0.5 um (w is the total of the five fingers) and 20 um x 20 um
    assert pair["mos"] * 1e12 == pytest.approx(5.0)
    assert pair["capacitor"] * 1e12 == pytest.approx(400.0)
    assert pair["resistor"] == 0.0
    assert pair["devices"] == 2


def test_area_nested_with_parameters():
    library = area.read_library([CASES / "area_pair.sp"])
    top = area.subcircuit_area(library, "area_top")
    # two pairs of 405 um^2 and a 0.5 um x 8 um resistor
    assert (top["mos"] + top["capacitor"]) * 1e12 == pytest.approx(810.0)
    assert top["resistor"] * 1e12 == pytest.approx(4.0)
    assert top["devices"] == 5


def test_area_table_applies_factor():
    rows = area.blocks([CASES / "area_pair.sp"])
    lines = area.table(rows, 2.0)
    row = next(line.split() for line in lines if line.startswith("area_pair"))
    assert row[1:] == ["2", "5.0", "0.0", "400.0", "405.0", "810"]


def test_area_missing_file_fails(capsys):
    assert area.main([str(CASES / "area_absent.sp")]) == 1
    assert "missing netlist" in capsys.readouterr().err
    with pytest.raises(area.NetlistError):
        area.read_library([CASES / "area_absent.sp"])


def test_area_garbled_line_fails(capsys):
    library = area.read_library([CASES / "area_garbled.sp"])
    with pytest.raises(area.NetlistError, match="unparsed parameter"):
        area.subcircuit_area(library, "area_garbled")
    assert area.main([str(CASES / "area_garbled.sp")]) == 1
    assert "unparsed parameter" in capsys.readouterr().err


def test_area_unknown_model_fails(tmp_path):
    deck = tmp_path / "odd.sp"
    deck.write_text(".subckt odd a vss\nXm a a vss vss sg13_lv_nmoss w=1u l=1u\n.ends odd\n")
    library = area.read_library([deck])
    with pytest.raises(area.NetlistError, match="unknown subcircuit"):
        area.subcircuit_area(library, "odd")

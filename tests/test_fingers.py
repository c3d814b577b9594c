import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import fingers  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def devices(lines):
    return {words[0]: words for words in (line.split() for line in lines)
            if words and words[0].startswith("X") and len(words) > 5
            and words[5].startswith("sg13")}


def params(words):
    return {k: v for k, _, v in (word.partition("=") for word in words[6:])}


def test_fingers_merge_with_flipped_junctions():
    lines = (CASES / "fingers_small.spice").read_text().splitlines()
    merged = devices(fingers.merge(lines))
    assert sorted(merged) == ["X0", "X3"]
    first = params(merged["X0"])
    assert merged["X0"][1:5] == ["d1", "g", "s", "vss"]
    assert float(first["w"]) == pytest.approx(6e-6)
    assert first["ng"] == "3" and first["l"] == "0.13u"
    # X1 is drawn with source and drain the other way round
    assert float(first["ad"]) == pytest.approx(0.38e-12 * 2 + 0.38e-12)
    assert float(first["as"]) == pytest.approx(0.68e-12 * 2 + 0.38e-12)
    assert float(first["ps"]) == pytest.approx(4.68e-6 * 2 + 2.38e-6)
    assert params(merged["X3"])["ng"] == "1"


def test_fingers_keep_other_lines():
    lines = (CASES / "fingers_small.spice").read_text().splitlines()
    merged = fingers.merge(lines)
    for line in ("X4 d1 vss vss rsil l=50u w=2u", "C0 d1 vss 1.5e-16", ".ends pair"):
        assert line in merged


def test_fingers_of_other_lengths_stay_apart():
    lines = ["X0 d g s b sg13_lv_nmos w=2u l=0.13u", "X1 d g s b sg13_lv_nmos w=2u l=0.5u"]
    assert len(devices(fingers.merge(lines))) == 2


def test_fingers_merge_pmos_apart_from_nmos():
    lines = ["X0 vdd pd vtop vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u",
             "X1 vtop pd vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u",
             "X2 vtop pd vdd vdd sg13_lv_nmos w=2u l=0.13u"]
    merged = devices(fingers.merge(lines))
    assert sorted(merged) == ["X0", "X2"]
    assert merged["X0"][5] == "sg13_lv_pmos"
    assert params(merged["X0"])["ng"] == "2"
    assert float(params(merged["X0"])["w"]) == pytest.approx(4e-6)


@pytest.mark.parametrize("line", ["X0 d g s b sg13_lv_nmos w=2u l=0.13u ad=",
                                  "X0 d g s b sg13_lv_nmos w=2q l=0.13u",
                                  "X0 d g s b sg13_lv_nmos l=0.13u"])
def test_fingers_reject_garbled_devices(line):
    with pytest.raises(fingers.NetlistError):
        fingers.merge([line])


def test_fingers_command_fails_on_missing_or_empty_input(tmp_path):
    script = ROOT / "tools" / "fingers.py"
    missing = subprocess.run([sys.executable, script, tmp_path / "none.spice",
                              tmp_path / "out.spice"], capture_output=True, text=True)
    assert missing.returncode != 0
    (tmp_path / "empty.spice").write_text("* nothing\n")
    empty = subprocess.run([sys.executable, script, tmp_path / "empty.spice",
                            tmp_path / "out.spice"], capture_output=True, text=True)
    assert empty.returncode != 0 and not (tmp_path / "out.spice").exists()

import pathlib

import pytest

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
RENAME = {"fcnt_in_dff": "fcnt_dff", "fcnt_in_dffc": "fcnt_dffc"}


def subckts(path):
    """Device lines of every subcircuit in a deck, comments dropped, by name."""
    found = {}
    name = None
    for raw in pathlib.Path(path).read_text().splitlines():
        line = " ".join(raw.split("$")[0].split())
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            found[name].append(" ".join(RENAME.get(w, w) for w in words))
    return found


def copy_differences(bench, block):
    """Lines where the benches' copy of fcnt's input stage differs from fcnt itself."""
    copy, real = subckts(bench), subckts(block)
    wrong = []
    for name in ("fcnt_dff", "fcnt_dffc"):
        if copy["fcnt_in_" + name[len("fcnt_"):]] != real[name]:
            wrong.append(name)
    stage = copy["fcnt_in"]
    wrong += [line for line in stage if line not in real["fcnt"]]
    on_ck = [line for line in real["fcnt"] if "ck" in line.split()[1:-1]]
    wrong += [line for line in on_ck if line not in stage]
    return wrong


def test_fcnt_input_copy_matches_fcnt():
    assert copy_differences(ROOT / "benches/lib/fcnt_in.sp", ROOT / "ip/fcnt.sp") == []


def test_changed_width_in_the_copy_is_caught():
    assert copy_differences(CASES / "fcnt_in_copy_wrong.sp", ROOT / "ip/fcnt.sp") == ["fcnt_dffc"]


def test_device_on_ck_left_out_is_caught():
    wrong = copy_differences(CASES / "fcnt_in_copy_short.sp", ROOT / "ip/fcnt.sp")
    assert wrong == ["Xs2 vdd vss ck gb clr en fcnt_dffc"]


@pytest.mark.parametrize("name", ["missing.sp", "wrdata_garbled.txt"])
def test_missing_or_foreign_deck_fails(name):
    with pytest.raises((FileNotFoundError, KeyError)):
        copy_differences(CASES / name, ROOT / "ip/fcnt.sp")

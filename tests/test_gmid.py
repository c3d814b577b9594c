import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gmid  # noqa: E402

CASES = ROOT / "tests" / "cases"
SWEEP_VECTORS = ["v(g)", "v(d)"] + [f"@n.xl{i}.nsg13_lv_pmos[{p}]"
                                    for i in range(2) for p in gmid.OP_PARAMS]
DELAY_VECTORS = ["v(f1)", "v(f2)", "v(ck)", "v(d)", "v(q)"]


# wrdata parsing

def test_read_wrdata_columns_by_name():
    data = gmid.read_wrdata(CASES / "gmid_sweep.dat", SWEEP_VECTORS)
    assert list(data["v(g)"]) == [-0.5, -0.7]
    assert list(data["@n.xl0.nsg13_lv_pmos[ids]"]) == [1e-4, 4e-4]
    assert list(data["@n.xl1.nsg13_lv_pmos[gm]"]) == [7.5e-4, 2e-3]


@pytest.mark.parametrize("case", ["gmid_sweep_garbled.dat", "gmid_sweep_short.dat",
                                  "gmid_missing.dat"])
def test_read_wrdata_bad_input_raises(case):
    with pytest.raises((ValueError, FileNotFoundError)):
        gmid.read_wrdata(CASES / case, SWEEP_VECTORS)


def test_read_wrdata_other_column_order_raises():
    swapped = list(SWEEP_VECTORS)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    with pytest.raises(ValueError):
        gmid.read_wrdata(CASES / "gmid_sweep.dat", swapped)


def test_read_wrdata_nan_raises(tmp_path):
    text = (CASES / "gmid_sweep.dat").read_text().replace("2.10000000e-01", "nan", 1)
    (tmp_path / "nan.dat").write_text(text)
    with pytest.raises(ValueError):
        gmid.read_wrdata(tmp_path / "nan.dat", SWEEP_VECTORS)


# table arithmetic

def test_mos_table_known_answer():
    data = gmid.read_wrdata(CASES / "gmid_sweep.dat", SWEEP_VECTORS)
    table = gmid.mos_table(data, "sg13_lv_pmos", lengths=(0.13, 0.3), width_um=10.0)
    assert table.shape == (4, len(gmid.MOS_COLUMNS))
    column = {name: table[:, i] for i, name in enumerate(gmid.MOS_COLUMNS)}
    np.testing.assert_allclose(column["l_um"], [0.13, 0.13, 0.3, 0.3])
    np.testing.assert_allclose(column["vgs_v"], [0.5, 0.7, 0.5, 0.7])
    np.testing.assert_allclose(column["vds_v"], [0.6] * 4)
    np.testing.assert_allclose(column["id_ua_per_um"], [10, 40, 5, 20], rtol=1e-9)
    np.testing.assert_allclose(column["gm_id_per_v"], [10, 5, 15, 10], rtol=1e-9)
    np.testing.assert_allclose(column["gm_gds"], [20, 10, 50, 50], rtol=1e-9)
    np.testing.assert_allclose(column["ft_ghz"], [15.9155, 26.5258, 5.96831, 15.9155],
                               rtol=1e-5)
    np.testing.assert_allclose(column["vdsat_v"], [0.15, 0.21, 0.10, 0.13])
    np.testing.assert_allclose(column["vth_v"], [0.45, 0.45, 0.50, 0.50])


def test_mos_table_zero_current_raises():
    data = gmid.read_wrdata(CASES / "gmid_sweep.dat", SWEEP_VECTORS)
    data["@n.xl1.nsg13_lv_pmos[ids]"] = np.zeros(2)
    with pytest.raises(ValueError):
        gmid.mos_table(data, "sg13_lv_pmos", lengths=(0.13, 0.3))


def test_mos_table_missing_vector_raises():
    data = gmid.read_wrdata(CASES / "gmid_sweep.dat", SWEEP_VECTORS)
    del data["@n.xl0.nsg13_lv_pmos[cgdol]"]
    with pytest.raises(KeyError):
        gmid.mos_table(data, "sg13_lv_pmos", lengths=(0.13, 0.3))


# edges and delays

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    np.testing.assert_allclose(gmid.crossings(time, signal, 0.25, True), [0.25])
    np.testing.assert_allclose(gmid.crossings(time, signal, 0.25, False), [2.75])


def test_delay_row_known_answer():
    data = gmid.read_wrdata(CASES / "gmid_delay.dat", DELAY_VECTORS)
    row = gmid.delay_row(data, "tt", 1.2)
    values = dict(zip(gmid.DELAY_COLUMNS, row))
    assert values["corner"] == "tt"
    for name, expected in (("fo4_ps", 45), ("fo4_rise_ps", 40), ("fo4_fall_ps", 50),
                           ("tspc_clkq_ps", 115), ("tspc_rise_ps", 100),
                           ("tspc_fall_ps", 130)):
        assert values[name] == pytest.approx(expected, abs=0.01), name


def test_edge_delays_takes_the_first_effect_edge_in_either_order():
    time = np.linspace(0, 10, 1001)
    cause = (time > 1).astype(float)
    early_fall = np.where((time > 1.5) & (time < 3), 0.0, 1.0)
    rise, fall = gmid.edge_delays(time, cause, early_fall, 0.5, True, 5.0)
    assert len(rise) == 0 and fall == pytest.approx([0.5], abs=0.02)
    early_rise = np.where((time > 1.3) & (time < 3), 1.0, 0.0)
    rise, fall = gmid.edge_delays(time, cause, early_rise, 0.5, True, 5.0)
    assert len(fall) == 0 and rise == pytest.approx([0.3], abs=0.02)


def test_delay_row_without_edges_raises():
    data = gmid.read_wrdata(CASES / "gmid_delay.dat", DELAY_VECTORS)
    data["v(q)"] = np.zeros_like(data["v(q)"])
    with pytest.raises(ValueError):
        gmid.delay_row(data, "tt", 1.2)


# decks and runs

def test_sweep_deck_biases_pmos_negative():
    deck, vectors = gmid.sweep_deck("sg13_lv_pmos", "slow", "out.dat")
    assert "Vd d 0 -0.5700" in deck
    assert "dc Vg -0.1000 -1.1400 -0.0200" in deck
    assert "mos_ss" in deck and ".temp 105" in deck
    assert "@n.xl4.nsg13_lv_pmos[cgdol]" in vectors
    assert deck.count("sg13_lv_pmos w=10.0u") == len(gmid.LENGTHS_UM)


def fake_run(returncode, log, write=True):
    def run(command, cwd, capture_output, text):
        if write:
            (Path(cwd) / "out.dat").write_text("x\n")
        return subprocess.CompletedProcess(command, returncode, log, "")
    return run


@pytest.mark.parametrize("returncode,log,write", [
    (1, "", True),
    (0, "Error: unknown subckt: xl0 d g 0 0 sg13_lv_nmos\n", True),
    (0, "doAnalyses: TRAN:  Timestep too small\n", True),
    (0, "No. of Data Rows : 61\n", False),
])
def test_run_ngspice_failure_raises(tmp_path, monkeypatch, returncode, log, write):
    monkeypatch.setattr(gmid.subprocess, "run", fake_run(returncode, log, write))
    with pytest.raises(RuntimeError):
        gmid.run_ngspice("* deck\n.end\n", tmp_path / "deck.sp", [tmp_path / "out.dat"])


def test_run_ngspice_clean_run_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid.subprocess, "run", fake_run(0, "No. of Data Rows : 61\n"))
    gmid.run_ngspice("* deck\n.end\n", tmp_path / "deck.sp", [tmp_path / "out.dat"])
    assert (tmp_path / "deck.log").is_file()

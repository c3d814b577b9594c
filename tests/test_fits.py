import json
import math
import shutil
from pathlib import Path

import pytest

from model import plant
from tools import fits


def write_table(path, bands=16, points=(0.35, 0.6, 0.85), bad_line=None):
    lines = ["band vctrl_v f_ghz"]
    for band in range(bands):
        for v in points:
            lines.append(f"{band} {v} {7.0 - 0.08 * band + 0.3 * (v - 0.6):.4f}")
    if bad_line:
        lines.append(bad_line)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_tuning_table_is_read_in_hz(tmp_path):
    bands = fits.read_tuning(write_table(tmp_path / "t.txt"))
    assert len(bands) == 16
    assert bands[2]["v"] == [0.35, 0.6, 0.85]
    assert bands[2]["f_hz"][1] == pytest.approx(6.84e9)
    assert bands[2]["f_hz"][2] > bands[2]["f_hz"][0]


def test_failed_points_are_dropped(tmp_path):
    path = write_table(tmp_path / "t.txt", bad_line="15 0.95 0")
    assert len(fits.read_tuning(path)[15]["v"]) == 3


@pytest.mark.parametrize("bands, bad_line", [(15, None), (16, "3 0.4"), (16, "3 0.4 abc"),
                                             (16, "16 0.4 6.0")])
def test_bad_tables_are_refused(tmp_path, bands, bad_line):
    with pytest.raises(ValueError):
        fits.read_tuning(write_table(tmp_path / "t.txt", bands=bands, bad_line=bad_line))


def test_other_tables_are_refused():
    with pytest.raises(ValueError):
        fits.read_tuning("tests/cases/osc_tuning_garbled.txt")


def test_filter_at_the_corners():
    tt = fits.read_filter("ip/lpf.sp", "tt")
    slow = fits.read_filter("ip/lpf.sp", "slow")
    fast = fits.read_filter("ip/lpf.sp", "fast")
    assert tt["r1"] == pytest.approx(4 * 6.7 * 260)
    assert tt["c1"] == pytest.approx(13 * 55 * 55 * 1.5e-15 + 30e-15)
    assert tt["c2"] == pytest.approx(30 * 30 * 1.5e-15 + 20e-15)
    assert tt["r3"] == pytest.approx(2 * 11.3 * 260)
    assert slow["r1"] > tt["r1"] > fast["r1"]
    assert slow["c1"] > tt["c1"] > fast["c1"]


def test_unit_current_from_the_pfdcp_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("spe_ps = 15.7\nicp_ua = 384\niu_ua = 12\n")
    assert fits.read_unit_current(log) == pytest.approx(12e-6)
    log.write_text("iu_ua = abc\n")
    with pytest.raises(ValueError):
        fits.read_unit_current(log)
    log.write_text("spe_ps = 15.7\nicp_ua = 300\n")
    with pytest.raises(ValueError):
        fits.read_unit_current(log)


CASES = Path("tests/cases")
VR_TT = {"lo": 0.372, "mid": 0.6, "hi": 0.81}


def test_force_time_constants_from_the_settling_times():
    force = fits.read_force(CASES / "force_tt_small.log", VR_TT)
    tau = force["tau_s"]
    # vr_lo to vr_hi, 438 mV, within 1 mV in 132.447 ns; vr_hi to vr_mid, 210 mV, C1's
    # node in 47.331 ns; from 0 V to vr_mid, vctrl in 191.793 ns
    assert tau["vctrl"]["hi"] == pytest.approx(132.447e-9 / math.log(438), rel=1e-6)
    assert tau["c1"]["mid"] == pytest.approx(47.331e-9 / math.log(210), rel=1e-6)
    assert tau["vctrl"]["powerup"] == pytest.approx(191.793e-9 / math.log(600), rel=1e-6)
    assert tau["vcp"] == tau["vctrl"]
    assert tau["c1"]["lo"] != tau["vctrl"]["lo"]
    assert force["c1_release_v"] == pytest.approx(0.0920444e-3)


@pytest.mark.parametrize("name", ["force_garbled.log", "force_missing.log", "widedet_small.log"])
def test_bad_force_logs_are_refused(name):
    with pytest.raises(ValueError):
        fits.read_force(CASES / name, VR_TT)


def test_wake_table_in_seconds_and_percent():
    wake = fits.read_wake(CASES / "wake_tail_small.txt")
    # a ramp from -60 % at pd's fall to 0 at 1.5 us
    assert len(wake["t_s"]) == 61
    assert wake["t_s"][10] == pytest.approx(0.5e-6)
    assert wake["tail_err_pct"][0] == pytest.approx(-60.0)
    assert wake["tail_err_pct"][10] == pytest.approx(-40.0)
    assert wake["tail_err_pct"][-1] == 0.0


@pytest.mark.parametrize("name", ["wake_tail_garbled.txt", "wake_tail_short.txt",
                                  "osc_tuning_small.txt", "no_such_table.txt"])
def test_bad_wake_tables_are_refused(name):
    with pytest.raises((ValueError, OSError)):
        fits.read_wake(CASES / name)


def test_pushing_and_trip_point():
    assert fits.read_pushing(CASES / "osc_push_small.log") == pytest.approx(-2.18e6)
    assert fits.read_wide(CASES / "widedet_small.log") == pytest.approx((41.5e-12, 48.2e-12))
    with pytest.raises(ValueError):
        fits.read_pushing(CASES / "osc_push_failed.log")
    with pytest.raises(ValueError):
        fits.read_pushing(CASES / "widedet_small.log")
    with pytest.raises(ValueError):
        fits.read_wide(CASES / "osc_push_small.log")


def test_trip_points_out_of_order_are_refused(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("widedet_trip_ps = 48.2\nwidedet_trip_max_ps = 41.5\n")
    with pytest.raises(ValueError):
        fits.read_wide(log)


def run_folders(tmp_path, iu="15.54"):
    folders = {bench: tmp_path / bench for bench in fits.BENCHES}
    for folder in folders.values():
        folder.mkdir()
    write_table(folders["osc"] / "osc_tuning.txt")
    shutil.copy(CASES / "osc_push_small.log", folders["osc"] / "run.log")
    (folders["pfdcp"] / "run.log").write_text(f"spe_ps = 8.7\niu_ua = {iu}\n")
    shutil.copy(CASES / "force_tt_small.log", folders["force"] / "run.log")
    shutil.copy(CASES / "wake_tail_small.txt", folders["powerup"] / "wake_tail.txt")
    shutil.copy(CASES / "widedet_small.log", folders["widedet"] / "run.log")
    return folders


def test_parameter_file_fields(tmp_path):
    folders = run_folders(tmp_path, iu="15")
    out = tmp_path / "corner.json"
    fits.main(["slow", "--out", str(out)] + [f"--{b}={folders[b]}" for b in fits.BENCHES])
    params = json.loads(out.read_text())
    assert params["corner"] == "slow"
    assert params["vr"]["lo"] == pytest.approx(0.31 * 1.14)
    assert params["vr"]["hi"] == pytest.approx(0.675 * 1.14)
    assert params["icp_a"][0] == pytest.approx(15e-6)
    assert params["icp_a"][31] == pytest.approx(32 * 15e-6)
    assert params["wake"]["push_hz_per_pct"] == pytest.approx(-2.18e6)
    assert params["wide_s"] == pytest.approx(41.5e-12)
    assert params["force"]["c1_release_v"] == pytest.approx(0.0920444e-3)
    assert "tools/fits.py" in params["source"]
    for bench in fits.BENCHES:
        assert str(folders[bench]) in params["source"]
    plant.check(params)


@pytest.mark.parametrize("missing", [("powerup", "wake_tail.txt"), ("widedet", "run.log"),
                                     ("osc", "run.log"), ("force", "run.log")])
def test_a_missing_run_output_fails(tmp_path, missing):
    folders = run_folders(tmp_path)
    (folders[missing[0]] / missing[1]).unlink()
    with pytest.raises(ValueError):
        fits.build("tt", folders)

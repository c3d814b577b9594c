import copy
import json
import os
from pathlib import Path

import numpy as np
import pytest

from model import plant
from tools import fits

VDD = 1.2
CASES = Path("tests/cases")


def flat_params(kvco=250e6, f_mid=6.4e9, wake=False):
    """16 straight bands 80 MHz apart, band 6 through f_mid at vr_mid. The wake is the
    small case's ramp from -60 % at pd's fall to 0 at 1.5 us, or none."""
    vr = {"lo": 0.31 * VDD, "mid": 0.5 * VDD, "hi": 0.675 * VDD}
    bands = []
    for band in range(16):
        centre = f_mid + (6 - band) * 80e6
        v = [0.35, 0.6, 0.85]
        bands.append({"v": v, "f_hz": [centre + kvco * (x - vr["mid"]) for x in v]})
    params = {
        "corner": "tt", "vdd": VDD, "source": "test", "vr": vr, "bands": bands,
        "icp_a": [12e-6 * (code + 1) for code in range(32)],
        "lpf": {"r1": 6970.0, "c1": 54.5e-12, "c2": 1.35e-12, "r3": 5900.0, "c3": 0.49e-12},
        "vwin": {"lo": vr["lo"], "hi": vr["hi"]}, "t_bias_s": 0.0,
        "force": fits.read_force(CASES / "force_tt_small.log", vr),
        "wake": dict(fits.read_wake(CASES / "wake_tail_small.txt"), push_hz_per_pct=-2.18e6),
        "wide_s": 40e-12,
    }
    if not wake:
        params["wake"]["tail_err_pct"] = [0.0] * len(params["wake"]["t_s"])
    return params


def outputs(**changes):
    base = {"pd": 0, "band": 6, "icp": 19, "frc": 1, "fsel": 0, "p": 8, "s": 0,
            "gate": 0, "clr": 0}
    base.update(changes)
    return base


def test_frequency_interpolates_and_extends():
    band = {"v": [0.4, 0.6], "f_hz": [6.0e9, 6.2e9]}
    assert plant.frequency(band, 0.5) == pytest.approx(6.1e9)
    assert plant.frequency(band, 0.7) == pytest.approx(6.3e9)
    assert plant.frequency(band, 0.3) == pytest.approx(5.9e9)


def test_charge_is_shared_by_the_three_capacitors():
    params = flat_params()
    loop = plant.Plant(params, 200e6)
    loop.x[0] = 0.1
    for _ in range(4000):
        loop.step(outputs(pd=1))
    lpf = params["lpf"]
    share = 0.1 * lpf["c2"] / (lpf["c1"] + lpf["c2"] + lpf["c3"])
    for node in (0, 1, 2):
        assert loop.x[node] == pytest.approx(share, rel=1e-3)


@pytest.mark.parametrize("fsel, level", [(0, "mid"), (1, "lo"), (2, "hi"), (3, "hi")])
def test_force_reaches_its_level(fsel, level):
    params = flat_params()
    loop = plant.Plant(params, 200e6)
    for _ in range(100):
        loop.step(outputs(fsel=fsel))
    assert loop.vctrl == pytest.approx(params["vr"][level], abs=1e-3)


@pytest.mark.parametrize("offset, sign", [(-20e6, 1), (20e6, -1)])
def test_pump_corrects_a_frequency_error(offset, sign):
    """A slow oscillator is pumped up, a fast one down."""
    params = flat_params(f_mid=6.4e9 + offset)
    loop = plant.Plant(params, 200e6)
    for _ in range(100):
        loop.step(outputs())
    start = loop.vctrl
    for _ in range(20):
        loop.step(outputs(frc=0))
    assert sign * (loop.vctrl - start) > 5e-3


def locked_plant():
    """The flat plant forced for 100 periods, then released for 3000."""
    params = flat_params(f_mid=6.41e9)
    loop = plant.Plant(params, 200e6)
    for _ in range(100):
        loop.step(outputs())
    for _ in range(3000):
        loop.step(outputs(frc=0))
    return params, loop


def test_loop_locks_at_the_target():
    params, loop = locked_plant()
    assert loop.last_f_hz == pytest.approx(6.4e9, abs=1e3)
    assert abs(loop.last_error_s) < 1e-12
    assert loop.vctrl == pytest.approx(0.6 - 10e6 / 250e6, abs=2e-3)


def run_window(loop, cycles, **changes):
    loop.step(outputs(clr=1, **changes))
    for _ in range(cycles):
        loop.step(outputs(gate=1, **changes))
    loop.step(outputs(gate=0, **changes))
    return loop.step(outputs(gate=0, **changes))["q"]


@pytest.mark.parametrize("p, s", [(8, 0), (7, 1), (7, 0)])
def test_fcnt_counts_p_a_reference_cycle(p, s):
    m = 2 * p + s
    params = flat_params()
    loop = plant.Plant(params, 200e6)
    for _ in range(100):
        loop.step(outputs())
    locked = plant.Plant(params, loop.last_f_hz / (2 * m))
    for _ in range(100):
        locked.step(outputs(p=p, s=s))
    assert abs(run_window(locked, 128, p=p, s=s) - 128 * p) <= 1


def test_fcnt_wraps_at_14_bits():
    loop = plant.Plant(flat_params(), 6.4e9 / 32)
    for _ in range(100):
        loop.step(outputs())
    count = run_window(loop, 2100)
    assert count < 1 << 14
    assert abs(count - (2100 * 8 - (1 << 14))) <= 1


def test_running_fcnt_reads_unsettled():
    loop = plant.Plant(flat_params(), 6.4e9 / 32, seed=3)
    loop.step(outputs(clr=1))
    reads = [loop.step(outputs(gate=1))["q"] for _ in range(200)]
    rises = [b - a for a, b in zip(reads, reads[1:])]
    assert any(r != 8 for r in rises)


def test_bad_parameter_files_are_refused(tmp_path):
    params = flat_params()
    short = copy.deepcopy(params)
    short["bands"] = short["bands"][:15]
    missing = copy.deepcopy(params)
    del missing["lpf"]
    falling = copy.deepcopy(params)
    falling["bands"][3]["v"] = [0.6, 0.35, 0.85]
    for bad in (short, missing, falling):
        path = tmp_path / "bad.json"
        path.write_text(json.dumps(bad))
        with pytest.raises(ValueError):
            plant.load(path)
    path.write_text("{not json")
    with pytest.raises(ValueError):
        plant.load(path)


# force, release and wake against the bench figures that the plant was fitted from

def force_settle_s(params, f_ref, start, level):
    """Time after a force step from start to level until vctrl and C1's node stay within
    1 mV of the level, for a plant settled on start first."""
    loop = plant.Plant(params, f_ref)
    fsel = {"mid": 0, "lo": 1, "hi": 2}
    for name in ("mid", start):
        for _ in range(200):
            loop.step(outputs(fsel=fsel[name]))
    target = params["vr"][level]
    settled = {}
    for index in range(1, 200):
        loop.step(outputs(fsel=fsel[level]))
        for node, value in (("vctrl", loop.x[2]), ("c1", loop.x[1])):
            if abs(value - target) >= 1e-3:
                settled.pop(node, None)
            else:
                settled.setdefault(node, index / f_ref)
    return settled


@pytest.mark.parametrize("start, level, step", [("lo", "hi", "hi"), ("hi", "mid", "mid"),
                                                ("mid", "lo", "lo")])
def test_force_settles_in_the_bench_time(start, level, step):
    params = flat_params()
    figures = fits.read_figures(CASES / "force_tt_small.log", fits.FORCE_FIGURES)
    f_ref = 400e6
    settled = force_settle_s(params, f_ref, start, level)
    # within a reference period of the bench's figure
    assert settled["vctrl"] == pytest.approx(figures[f"force_settle_{step}_ns"] * 1e-9,
                                             abs=1 / f_ref)
    assert settled["c1"] == pytest.approx(figures[f"force_c1_settle_{step}_ns"] * 1e-9,
                                          abs=1 / f_ref)


def release_c1(params, f_ref=228.6e6):
    """C1's node against vr_mid right after the logic's release: vr_hi, then vr_mid for
    22 clk, then the force off with a dead pump."""
    dead = copy.deepcopy(params)
    dead["icp_a"] = [0.0] * 32
    loop = plant.Plant(dead, f_ref)
    for fsel, periods in ((0, 400), (1, 600), (2, 600), (0, 44)):
        for _ in range(periods):
            loop.step(outputs(fsel=fsel))
    loop.step(outputs(frc=0))
    return loop.x[1] - dead["vr"]["mid"]


def test_c1_is_left_where_the_force_bench_leaves_it():
    params = flat_params()
    params["force"]["c1_release_v"] = 2.5e-3
    # coming down from vr_hi, C1's node is left above vr_mid
    assert release_c1(params) == pytest.approx(2.5e-3, rel=0.05)
    params["force"]["c1_release_v"] = 0.0
    assert abs(release_c1(params)) < 1e-5


def wake_offset(params, t_after, f_ref=200e6):
    loop = plant.Plant(params, f_ref)
    for _ in range(200):
        loop.step(outputs())
    for _ in range(100):
        loop.step(outputs(pd=1))
    band = params["bands"][6]
    for _ in range(round(t_after * f_ref)):
        loop.step(outputs())
    return loop.last_f_hz - plant.frequency(band, loop.vctrl)


@pytest.mark.parametrize("t_after, err", [(0.5e-6, -40.0), (1.0e-6, -20.0), (2.0e-6, 0.0)])
def test_wake_offset_is_the_pushing_times_the_tail_error(t_after, err):
    params = flat_params(wake=True)
    # -2.18 MHz per % with the tail low: the oscillator comes back fast
    assert wake_offset(params, t_after) == pytest.approx(-2.18e6 * err, abs=2.2e6)
    params["wake"]["push_hz_per_pct"] = 2.18e6
    assert wake_offset(params, t_after) == pytest.approx(2.18e6 * err, abs=2.2e6)


def test_supply_start_wakes_like_pd():
    params = flat_params(wake=True)
    loop = plant.Plant(params, 200e6)
    for _ in range(100):
        loop.step(outputs())
    band = params["bands"][6]
    assert loop.last_f_hz - plant.frequency(band, loop.vctrl) == pytest.approx(
        -2.18e6 * -40.0, abs=2.2e6)


@pytest.mark.parametrize("offset_s", [30e-12, 50e-12, -50e-12])
def test_wide_flags_an_edge_difference_over_the_trip_point(offset_s):
    """A locked loop whose pump then stops, with the feedback edge moved by offset_s:
    wide only past the 40 ps trip point, and the error's sign that of the move."""
    params, loop = locked_plant()
    assert [loop.step(outputs(frc=0))["wide"] for _ in range(3)] == [0, 0, 0]
    loop.params = dict(params, icp_a=[0.0] * 32)
    loop.phase -= offset_s * loop.last_f_hz
    flags = [loop.step(outputs(frc=0))["wide"] for _ in range(3)]
    assert flags == [int(abs(offset_s) > 40e-12)] * 3
    assert loop.last_error_s == pytest.approx(offset_s, abs=2e-12)


# the committed corner fits reproduce their own bench figures

def corner_file(corner):
    folder = Path(os.environ.get("TSUQA_CASES_DIR", CASES))
    return plant.load(folder / f"corner_{corner}.json")


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_corner_fit_releases_c1_at_its_bench_figure(corner):
    params = corner_file(corner)
    assert release_c1(params) == pytest.approx(params["force"]["c1_release_v"], rel=0.2,
                                               abs=2e-6)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_corner_fit_wakes_with_its_tail_error(corner):
    params = corner_file(corner)
    wake = params["wake"]
    for t_after in (0.5e-6, 1.0e-6, 2.0e-6):
        expected = wake["push_hz_per_pct"] * np.interp(t_after, wake["t_s"],
                                                        wake["tail_err_pct"])
        tolerance = abs(wake["push_hz_per_pct"]) + 0.05 * abs(expected)
        assert wake_offset(params, t_after) == pytest.approx(expected, abs=tolerance)

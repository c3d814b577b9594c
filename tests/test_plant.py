import copy
import json

import pytest

from model import plant

VDD = 1.2


def flat_params(kvco=250e6, f_mid=6.4e9):
    """16 straight bands 80 MHz apart, band 6 through f_mid at vr_mid."""
    vr = {"lo": 0.31 * VDD, "mid": 0.5 * VDD, "hi": 0.675 * VDD}
    bands = []
    for band in range(16):
        centre = f_mid + (6 - band) * 80e6
        v = [0.35, 0.6, 0.85]
        bands.append({"v": v, "f_hz": [centre + kvco * (x - vr["mid"]) for x in v]})
    return {
        "corner": "tt", "vdd": VDD, "source": "test", "vr": vr, "bands": bands,
        "icp_a": [12e-6 * (code + 1) for code in range(32)],
        "lpf": {"r1": 6970.0, "c1": 54.5e-12, "c2": 1.35e-12, "r3": 5900.0, "c3": 0.49e-12},
        "vwin": {"lo": vr["lo"], "hi": vr["hi"]}, "t_bias_s": 0.0,
    }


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


def test_loop_locks_at_the_target():
    params = flat_params(f_mid=6.41e9)
    loop = plant.Plant(params, 200e6)
    for _ in range(100):
        loop.step(outputs())
    for _ in range(3000):
        loop.step(outputs(frc=0))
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

import numpy as np
import pytest

from tsuqa import loop


def test_preset_bits_are_lsb_first():
    preset, params = loop.preset_params("tt")
    code = sum(params[f"code{k}"] << k for k in range(5))
    band = sum(params[f"band{k}"] << k for k in range(4))
    assert code == preset["code"]
    assert band == preset["band"]
    assert 2 * preset["p"] + preset["s"] == 16


def test_unknown_corner_is_refused():
    with pytest.raises(loop.BenchError):
        loop.preset_params("nokit_corner")


def test_kvco_at_a_quadratic():
    v = np.array([0.372, 0.6, 0.81])
    f = 6.4e9 + 250e6 * (v - 0.6) - 100e6 * (v - 0.6) ** 2
    assert loop.kvco_at(v, f, 0.6) == pytest.approx(250e6, rel=1e-6)
    assert loop.kvco_at(v, f, 0.7) == pytest.approx(230e6, rel=1e-6)
    assert loop.kvco_at(v, -f, 0.6) < 0


def test_tank_frequency_of_a_sine():
    time = np.arange(0, 4e-9, 1e-12)
    wave = {"time": time,
            "v(xcore.tkp)": 0.6 + 0.4 * np.sin(2 * np.pi * 6.4e9 * time),
            "v(xcore.tkn)": 0.6 - 0.4 * np.sin(2 * np.pi * 6.4e9 * time)}
    assert loop.tank_frequency(wave, 1e-9) == pytest.approx(6.4e9, rel=1e-4)


def test_tank_that_never_runs_is_refused():
    time = np.arange(0, 4e-9, 1e-12)
    wave = {"time": time, "v(xcore.tkp)": np.full(time.size, 0.6),
            "v(xcore.tkn)": np.full(time.size, 0.6)}
    with pytest.raises(loop.BenchError):
        loop.tank_frequency(wave, 1e-9)


def test_read_icp_needs_both_currents():
    assert loop.read_icp("icp_up_a = 3.1e-4\nicp_dn_a = 2.9e-4\n") == (3.1e-4, 2.9e-4)
    with pytest.raises(loop.BenchError):
        loop.read_icp("icp_up_a = 3.1e-4\n")


def test_mean_over_a_ramp():
    time = np.linspace(0, 1, 1001)
    assert loop.mean_over(time, 2 * time, 0.5, 1.0) == pytest.approx(1.5, rel=1e-6)

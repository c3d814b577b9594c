import numpy as np
import pytest

from tsuqa.edges import MeasureError
from tsuqa.loopgain import margins


def second_order(r, c):
    freq = np.logspace(3, 10, 2000)
    s = 2j * np.pi * freq
    return freq, r + 1 / (s * c)


def test_phase_margin_of_a_second_order_loop():
    # G = K (1 + s R C) / (s^2 C) with K = Icp Kvco / N; no sampling delay
    r, c, icp, kvco, n = 10e3, 50e-12, 300e-6, 250e6, 32
    freq, z = second_order(r, c)
    fc, pm, f3db, peaking = margins(freq, z, icp, kvco, n, t_ref=0)
    k = icp * kvco / n
    w = 2 * np.pi * fc
    assert abs(k * np.sqrt(1 + (w * r * c) ** 2) / (w ** 2 * c)) == pytest.approx(1, rel=1e-3)
    assert pm == pytest.approx(np.degrees(np.arctan(w * r * c)), abs=0.1)
    assert f3db > fc
    assert peaking > 0


def test_delay_lowers_phase_margin():
    freq, z = second_order(10e3, 50e-12)
    fc, pm0, _, _ = margins(freq, z, 300e-6, 250e6, 32, t_ref=0)
    _, pm1, _, _ = margins(freq, z, 300e-6, 250e6, 32, t_ref=5e-9)
    assert pm0 - pm1 == pytest.approx(np.degrees(np.pi * fc * 5e-9), abs=0.2)


def test_doubling_gain_raises_crossover():
    freq, z = second_order(10e3, 50e-12)
    fc1 = margins(freq, z, 300e-6, 250e6, 32, 5e-9)[0]
    fc2 = margins(freq, z, 600e-6, 250e6, 32, 5e-9)[0]
    assert 1.6 < fc2 / fc1 < 2.1


def test_negative_gain_is_refused():
    freq, z = second_order(10e3, 50e-12)
    with pytest.raises(MeasureError):
        margins(freq, z, 300e-6, -250e6, 32, 5e-9)


def test_grid_without_crossover_is_refused():
    freq, z = second_order(10e3, 50e-12)
    with pytest.raises(MeasureError):
        margins(freq[:50], z[:50], 300e-6, 250e6, 32, 5e-9)

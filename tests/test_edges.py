import pathlib

import numpy as np
import pytest

from tsuqa import edges

CASES = pathlib.Path(__file__).parent / "cases"


def square(period, delay, t_stop, step=1e-12, vdd=1.2, edge=50e-12):
    time = np.arange(0, t_stop, step)
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return time, vdd * (rise - fall) * (time >= delay)


def test_read_wrdata_names_and_values():
    wave = edges.read_wrdata(CASES / "wrdata_two_clocks.txt")
    assert set(wave) == {"time", "v(a)", "v(b)"}
    assert wave["time"][1] == pytest.approx(1e-10)
    assert wave["v(b)"][2] == 0.0


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "missing.txt"])
def test_read_wrdata_rejects_bad_files(name):
    with pytest.raises(edges.MeasureError):
        edges.read_wrdata(CASES / name)


def test_crossings_rising_and_falling_are_distinct():
    wave = edges.read_wrdata(CASES / "wrdata_two_clocks.txt")
    rise = edges.crossings(wave["time"], wave["v(a)"], 0.6)
    fall = edges.crossings(wave["time"], wave["v(a)"], 0.6, rising=False)
    assert rise == pytest.approx([0.5e-10])
    assert fall == pytest.approx([2.5e-10])


def test_crossings_of_a_known_square():
    time, value = square(5e-9, 1e-9, 20e-9)
    rise = edges.crossings(time, value, 0.6)
    assert rise == pytest.approx(1e-9 + 25e-12 + 5e-9 * np.arange(4), abs=0.5e-12)


def test_phase_error_sign_and_size():
    ref = 5e-9 * np.arange(10)
    late = ref + 150e-12
    early = ref - 40e-12
    assert edges.phase_errors(ref, late, 5e-9) == pytest.approx(np.full(10, 150e-12))
    assert edges.phase_errors(ref, early, 5e-9) == pytest.approx(np.full(10, -40e-12))


def test_lock_figures_takes_worst_of_last_edges_in_both_orders():
    errors = np.array([-150, 90, 60, 30, 10, -25, 5, 7, -3, 2, 1]) * 1e-12
    start, worst = edges.lock_figures(errors, last=8)
    assert start == pytest.approx(150e-12)
    assert worst == pytest.approx(30e-12)
    flipped = np.concatenate([errors[:3], errors[3:][::-1]])
    assert edges.lock_figures(flipped, last=8)[1] == pytest.approx(30e-12)


def test_lock_figures_needs_enough_edges():
    with pytest.raises(edges.MeasureError):
        edges.lock_figures(np.zeros(8), last=8)


def test_phase_errors_refuse_empty_input():
    with pytest.raises(edges.MeasureError):
        edges.phase_errors([], [1e-9], 5e-9)

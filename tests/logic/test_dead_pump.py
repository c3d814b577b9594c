import pytest

import ctrl_cases


def bands_at_mid(frequencies):
    """Flat bands at the given frequencies, enough for the vr_mid look-up."""
    return {"vr": {"lo": 0.35, "mid": 0.6, "hi": 0.85},
            "bands": [{"v": [0.3, 0.9], "f_hz": [f, f]} for f in frequencies]}


@pytest.mark.parametrize("order", [1, -1])
def test_target_lies_halfway_between_the_bands_around_it(order):
    frequencies = [6.6e9 - 70e6 * index for index in range(16)][::order]
    params = bands_at_mid(frequencies)
    assert ctrl_cases.between_bands(params, 6.4e9) == pytest.approx(6.39e9 + 35e6)
    assert ctrl_cases.between_bands(params, 6.53e9) == pytest.approx(6.565e9)


@pytest.mark.parametrize("target", [7e9, 5e9])
def test_target_outside_the_bank_fails(target):
    params = bands_at_mid([6.6e9 - 70e6 * index for index in range(16)])
    with pytest.raises(ValueError):
        ctrl_cases.between_bands(params, target)


def test_lock_window_follows_p():
    assert ctrl_cases.lock_window_hz(16, 6.4e9) == pytest.approx(6.25e6)
    assert ctrl_cases.lock_window_hz(14, 6.4e9) == pytest.approx(6.4e9 / 896)


def test_dead_offsets_reach_inside_the_count_window():
    window = ctrl_cases.lock_window_hz(16, 6.4e9)
    inside = [f for f in ctrl_cases.DEAD_OFFSETS_HZ if abs(f) < window]
    assert len(inside) >= 2
    assert any(f > 0 for f in inside) and any(f < 0 for f in inside)
    assert ctrl_cases.offset_label(-3e6) == "m3mhz"
    assert ctrl_cases.offset_label(6e6) == "p6mhz"

import numpy as np
import pytest

from model import pumpgain
from tsuqa.edges import MeasureError

PERIOD = 5e-9
FIRST = 3e-9
VDD = 1.2


def edge(time, at, rise=50e-12):
    return VDD * np.clip((time - at) / rise + 0.5, 0, 1)


def square(time, starts):
    """0 to VDD at each start, back to 0 half a period later."""
    value = np.zeros_like(time)
    for start in starts:
        value += edge(time, start) - edge(time, start + PERIOD / 2)
    return value


def pump_run(offsets, amplitude=300e-6):
    """refb every period, div offset from it, and a current pulse as long as each offset,
    of the offset's sign, after the later edge."""
    time = np.arange(0, FIRST + (len(offsets) + 0.5) * PERIOD, 0.5e-12)
    refs = [FIRST + k * PERIOD for k in range(len(offsets))]
    divs = [r + o for r, o in zip(refs, offsets)]
    current = np.zeros_like(time)
    for r, o in zip(refs, offsets):
        start = r + 200e-12
        current[(time >= start) & (time < start + abs(o))] = np.sign(o) * amplitude
    return time, current, square(time, refs), square(time, divs), refs


def test_cycle_charges_known_pulses():
    offsets = [10e-12, -20e-12, 30e-12]
    time, current, refb, div, centres = pump_run(offsets)
    found, charges = pumpgain.cycle_charges(time, current, refb, div, VDD / 2, centres, PERIOD)
    assert found == pytest.approx(offsets, abs=0.05e-12)
    assert charges == pytest.approx([300e-6 * o for o in offsets], rel=2e-3)


def test_cycle_charges_need_one_edge_of_each():
    time, current, refb, _, centres = pump_run([10e-12, 20e-12])
    with pytest.raises(MeasureError):
        pumpgain.cycle_charges(time, current, refb, np.zeros_like(time), VDD / 2, centres,
                               PERIOD)
    with pytest.raises(MeasureError):
        pumpgain.cycle_charges(time, current, refb, refb, VDD / 2, [centres[0] + 10 * PERIOD],
                               PERIOD)
    with pytest.raises(MeasureError):
        pumpgain.cycle_charges(time, current[:-1], refb, refb, VDD / 2, centres, PERIOD)


def test_charge_slope_of_a_line():
    offsets = np.array([0.0, 15e-12, 30e-12])
    charges = 330e-6 * (offsets - 12e-12)
    assert pumpgain.charge_slope(offsets, charges) == pytest.approx(330e-6, rel=1e-9)
    assert pumpgain.charge_slope(offsets[::-1], charges[::-1]) == pytest.approx(330e-6,
                                                                                 rel=1e-9)


def test_charge_slope_taken_at_the_zero():
    offsets = np.array([0.0, 10e-12, 20e-12, 30e-12])
    zero, slope, curve = 8e-12, 300e-6, 2e6
    charges = slope * (offsets - zero) + curve * (offsets - zero) ** 2
    assert pumpgain.charge_slope(offsets, charges) == pytest.approx(slope, rel=1e-6)

    # no zero inside the offsets run: the slope at the end nearest zero charge
    zero = 50e-12
    charges = slope * (offsets - zero) + curve * (offsets - zero) ** 2
    expected = slope + 2 * curve * (30e-12 - zero)
    assert pumpgain.charge_slope(offsets, charges) == pytest.approx(expected, rel=1e-6)


def test_charge_slope_refuses_bad_input():
    offsets = [0.0, 15e-12, 30e-12]
    with pytest.raises(MeasureError):
        pumpgain.charge_slope(offsets, [3e-15, 0.0, -3e-15])
    with pytest.raises(MeasureError):
        pumpgain.charge_slope(offsets[:2], [0.0, 3e-15])
    with pytest.raises(MeasureError):
        pumpgain.charge_slope([0.0, 0.5e-12, 30e-12], [0.0, 0.1e-15, 9e-15])
    with pytest.raises(MeasureError):
        pumpgain.charge_slope(offsets, [0.0, float("nan"), 9e-15])


def unit(code, vcp):
    return 16e-6 - 0.05e-6 * code + 2e-6 * (vcp - 0.6)


def gain_table():
    codes, levels = [4, 12, 20, 31], [0.372, 0.6, 0.81]
    return codes, levels, [[unit(c, v) * (c + 1) for v in levels] for c in codes]


def test_pump_gain_is_linear_between_points():
    gain = pumpgain.PumpGain(*gain_table())
    assert gain(12, 0.6) == pytest.approx(unit(12, 0.6) * 13, rel=1e-12)
    assert gain(16, 0.5) == pytest.approx(unit(16, 0.5) * 17, rel=1e-12)
    # below the lowest code its unit is held
    assert gain(1, 0.6) == pytest.approx(unit(4, 0.6) * 2, rel=1e-12)
    again = pumpgain.PumpGain.from_table(gain.table())
    assert again(16, 0.5) == pytest.approx(gain(16, 0.5), rel=1e-12)


def test_pump_gain_refuses_bad_tables():
    codes, levels, slopes = gain_table()
    gain = pumpgain.PumpGain(codes, levels, slopes)
    with pytest.raises(MeasureError):
        gain(16, 0.3)
    with pytest.raises(MeasureError):
        gain(16, 0.83)
    with pytest.raises(MeasureError):
        pumpgain.PumpGain(codes, levels, slopes[:3])
    with pytest.raises(MeasureError):
        pumpgain.PumpGain(codes[::-1], levels, slopes)
    with pytest.raises(MeasureError):
        pumpgain.PumpGain(codes, levels, [[0.0] * 3] + slopes[1:])
    with pytest.raises(MeasureError):
        pumpgain.PumpGain.from_table({"codes": codes, "v": levels})

import pathlib

import numpy as np
import pytest

from tsuqa import lockcheck
from tsuqa.edges import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"

LPF = """* filter
.subckt lpf vcp vctrl vss
Xr1 vcp nz vss rppd w=1u l=6.7u
Xc1a nz vss cap_cmim w=55u l=55u
Xc1b nz vss cap_cmim w=55u l=55u
Xc2 vcp vss cap_cmim w=30u l=30u
Xc3 vctrl vss
+ cap_cmim w=14u l=14u
Xw vcp vss cparasitic c=20f
.ends lpf
"""


def test_shown_capacitances_of_a_real_listing():
    shown = lockcheck.shown_capacitances((CASES / "lpf_caps_shown.txt").read_text())
    assert shown["c.xlpf.xc2.c1"] == pytest.approx(1.3548e-12)
    assert shown["c.xlpf.xwnz.c1"] == pytest.approx(3e-14)
    assert len(shown) == 18


@pytest.mark.parametrize("text", ["", "device c.a c.b\ncapacitance 1e-12\n",
                                  "device c.a\ncapacitance one\n"])
def test_shown_capacitances_reject_garbled_listings(text):
    with pytest.raises(MeasureError):
        lockcheck.shown_capacitances(text)


def test_filter_node_caps_sum_each_node():
    shown = {"c.xlpf.xc1a.c1": 4e-12, "c.xlpf.xc1b.c1": 5e-12, "c.xlpf.xc2.c1": 1e-12,
             "c.xlpf.xc3.c1": 0.3e-12, "c.xlpf.xw.c1": 0.02e-12}
    caps, ports = lockcheck.filter_node_caps(LPF, shown, "xlpf")
    assert ports == ["vcp", "vctrl", "vss"]
    assert caps["nz"] == pytest.approx(9e-12)
    assert caps["vcp"] == pytest.approx(1.02e-12)
    assert caps["vctrl"] == pytest.approx(0.3e-12)


def test_filter_node_caps_ignore_end_of_line_comments():
    commented = LPF.replace("l=55u\n", "l=55u  $ 2 x C1\n").replace(
        "Xc2 vcp vss cap_cmim w=30u l=30u", "Xc2 vcp vss cap_cmim w=30u l=30u ; C2")
    shown = {f"c.xlpf.{name}.c1": value for name, value in
             [("xc1a", 1e-12), ("xc1b", 2e-12), ("xc2", 0.5e-12), ("xc3", 0.1e-12),
              ("xw", 0.02e-12)]}
    assert lockcheck.filter_node_caps(commented, shown, "xlpf") == \
        lockcheck.filter_node_caps(LPF, shown, "xlpf")


def test_filter_node_caps_need_every_listing_and_a_ground():
    shown = {"c.xlpf.xc1a.c1": 4e-12}
    with pytest.raises(MeasureError):
        lockcheck.filter_node_caps(LPF, shown, "xlpf")
    floating = LPF.replace("Xc2 vcp vss", "Xc2 vcp nz")
    with pytest.raises(MeasureError):
        lockcheck.filter_node_caps(floating, {}, "xlpf")
    with pytest.raises(MeasureError):
        lockcheck.filter_node_caps(LPF.replace(".ends lpf", ""), {}, "xlpf")


def tank_and_divider(periods, f=6.4e9, step=1e-12):
    """A tank sine and a div edge 30 ps after every listed number of its periods."""
    t_stop = (sum(periods) + 2) / f
    time = np.arange(0, t_stop, step)
    tank = np.sin(2 * np.pi * f * time - 0.5)
    rising = (np.arange(sum(periods) + 2) + 0.5 / (2 * np.pi)) / f
    div = rising[np.cumsum([1] + list(periods))] + 30e-12
    return time, tank, div


def test_feedback_counts_of_a_known_divider():
    time, tank, div = tank_and_divider([32, 32, 31, 32, 33])
    counts = lockcheck.feedback_counts(time, tank, div)
    assert list(counts) == [32, 32, 31, 32, 33]
    assert np.sum(counts != 32) == 2


def test_feedback_counts_need_a_running_tank():
    time, tank, div = tank_and_divider([32, 32])
    with pytest.raises(MeasureError):
        lockcheck.feedback_counts(time, np.zeros(time.size), div)
    with pytest.raises(MeasureError):
        lockcheck.feedback_counts(time, tank, div[:1])


def test_wrong_sign_in_both_orders():
    errors = np.array([100e-12, -100e-12, 10e-12, 50e-12, 0.0])
    charges = np.array([3e-14, 2e-14, -1e-14, -1e-14])
    assert lockcheck.wrong_sign_cycles(errors, charges, 30e-12) == 2
    assert lockcheck.wrong_sign_cycles(errors[:4][::-1], charges[::-1], 30e-12) == 2
    assert lockcheck.wrong_sign_cycles(errors, -charges, 30e-12) == 1
    assert lockcheck.wrong_sign_cycles(errors, np.sign(errors[:4]) * 1e-14, 30e-12) == 0
    with pytest.raises(MeasureError):
        lockcheck.wrong_sign_cycles(errors, [], 30e-12)


def test_cycle_charges_of_a_staircase():
    time = np.arange(0, 30e-9, 1e-12)
    ref = 2e-9 + 5e-9 * np.arange(5)
    div = ref + np.array([130e-12, 80e-12, -40e-12, 10e-12, 0.0])
    steps = np.array([3e-14, 2e-14, -1e-14, 0.5e-14, 0.0])
    charge = np.zeros(time.size)
    for t, q in zip(np.maximum(ref, div), steps):
        charge += q * (time > t + 0.1e-9)
    charges, quiet = lockcheck.cycle_charges(time, charge, ref, div)
    assert charges == pytest.approx(steps[:4], abs=1e-18)
    assert quiet[2] == pytest.approx(div[2] - 0.2e-9)


def test_high_time_of_a_pulse():
    time = np.arange(0, 5e-9, 1e-12)
    pulse = 1.2 * ((time > 1.0005e-9) & (time < 1.2905e-9))
    assert lockcheck.high_time(time, pulse, 0.6, 0, 5e-9) == pytest.approx(290e-12, abs=2e-12)
    assert lockcheck.high_time(time, pulse, 0.6, 1.1e-9, 5e-9) == \
        pytest.approx(190e-12, abs=2e-12)


def test_pump_current_from_one_cycle():
    assert lockcheck.pump_current(39e-15, 290e-12, 160e-12) == pytest.approx(300e-6)
    assert lockcheck.pump_current(-39e-15, 160e-12, 290e-12) == pytest.approx(300e-6)
    assert lockcheck.pump_current(39e-15, 160e-12, 290e-12) == pytest.approx(-300e-6)
    with pytest.raises(MeasureError):
        lockcheck.pump_current(1e-15, 200e-12, 180e-12)


def test_filter_charge_needs_every_node():
    wave = {"v(a)": np.array([0.5, 0.6]), "v(b)": np.array([0.5, 0.5])}
    charge = lockcheck.filter_charge(wave, {"a": 1e-12, "b": 2e-12}, lambda n: f"v({n})")
    assert charge == pytest.approx([1.5e-12, 1.6e-12])
    with pytest.raises(MeasureError):
        lockcheck.filter_charge(wave, {"c": 1e-12}, lambda n: f"v({n})")


def test_worst_ratio_in_both_orders():
    assert lockcheck.worst_ratio([0.97, 1.2, 0.9]) == pytest.approx(1.2)
    assert lockcheck.worst_ratio([0.9, 1.2, 0.97][::-1]) == pytest.approx(1.2)
    assert lockcheck.worst_ratio([1.05, 0.5]) == pytest.approx(0.5)
    assert lockcheck.worst_ratio([0.5, 1.05]) == pytest.approx(0.5)


@pytest.mark.parametrize("ratios", [[], [1.0, float("nan")], [float("inf")]])
def test_worst_ratio_refuses_missing_values(ratios):
    with pytest.raises(MeasureError):
        lockcheck.worst_ratio(ratios)


def test_delivered_charge_adds_the_source_capacitance():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time >= 2e-9) & (time < 3e-9), 200e-6, 0.0)
    level = 0.6 + 0.01 * (time >= 5e-9)
    charge = lockcheck.delivered_charge(time, current, level, 0.5e-12)
    assert charge[-1] - charge[0] == pytest.approx(200e-6 * 1e-9 + 0.5e-12 * 0.01, rel=1e-3)
    charge = lockcheck.delivered_charge(time, -current, -level, 0.5e-12)
    assert charge[-1] - charge[0] == pytest.approx(-(200e-6 * 1e-9 + 0.5e-12 * 0.01), rel=1e-3)
    later = time >= 4e-9
    assert np.ptp(lockcheck.delivered_charge(time, current, level, 0.0)[later]) < 1e-20


def test_delivered_charge_refuses_bad_columns():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        lockcheck.delivered_charge(time, np.zeros(10), np.zeros(11), 1e-12)
    with pytest.raises(MeasureError):
        lockcheck.delivered_charge(time, np.full(11, np.nan), np.zeros(11), 1e-12)

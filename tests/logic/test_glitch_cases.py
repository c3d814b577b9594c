import pytest

import ctrl_cases


class FakePlant:
    def __init__(self):
        self.phase = 100.0
        self.next_feedback = 128.0


class FakeBench:
    def __init__(self):
        self.plant = FakePlant()


def test_hold_windows_come_from_the_package():
    assert ctrl_cases.CTRL["HOLD_WINDOWS"] == 1024
    assert ctrl_cases.CTRL["RELOCKS"] == 2


def test_window_is_the_open_gate_plus_shut_and_two_reads():
    assert ctrl_cases.WINDOW_CYCLES == 35


def test_close_glitches_fall_inside_the_hold():
    relock_windows = ctrl_cases.RELOCK_CYCLES / ctrl_cases.WINDOW_CYCLES
    assert 2 * (ctrl_cases.CLOSE_WINDOWS + relock_windows) < ctrl_cases.CTRL["HOLD_WINDOWS"]


@pytest.mark.parametrize("m", [14, 16])
def test_slip_moves_phase_and_feedback_by_one_reference_cycle(m):
    bench = FakeBench()
    ctrl_cases.slip(bench, m)
    assert bench.plant.phase == pytest.approx(100.0 + 2 * m)
    assert bench.plant.next_feedback == pytest.approx(128.0 + 2 * m)

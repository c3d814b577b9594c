import pathlib

import numpy as np
import pytest

from tsuqa import osc
from tsuqa.edges import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
LEVELS = (0.372, 0.6, 0.81)


def ramp_wave(freq_of_v, lag=0.0, step=1e-12, first=3e-9):
    """vd and vctrl of the bench's ramp, with the frequency following vctrl lag late."""
    time = np.arange(0, first + 14.35e-9, step)
    corners = first + np.array([0, 6.875e-9, 7.175e-9, 14.05e-9, 14.35e-9])
    vctrl = np.interp(time, [0, *corners], [0.325, 0.325, 0.875, 0.875, 0.325, 0.325])
    seen = np.interp(time - lag, time, vctrl)
    phase = 2 * np.pi * np.cumsum(freq_of_v(seen) * 1e9) * step
    return time, np.sin(phase + 0.3), vctrl


def write_ramp(path, wave):
    time, vd, vctrl = wave
    np.savetxt(path, np.column_stack([time, vd, time, vctrl]))


def test_linear_ramp_gives_its_gain():
    wave = ramp_wave(lambda v: 6.2 + 0.3 * (v - 0.325))
    grid = np.round(np.arange(0.3375, 0.8626, 0.0125), 6)
    curve = osc.band_curve(*wave, grid, 2.5e-9)
    assert np.allclose(curve, 6.2 + 0.3 * (grid - 0.325), atol=2e-4)
    assert osc.local_gain(grid, curve, 0.6) == pytest.approx(300, rel=0.01)


def test_lag_cancels_between_rising_and_falling_ramps():
    wave = ramp_wave(lambda v: 6.2 + 0.3 * (v - 0.325), lag=0.2e-9)
    grid = np.round(np.arange(0.3375, 0.8626, 0.0125), 6)
    curve = osc.band_curve(*wave, grid, 2.5e-9)
    assert np.interp(0.6, grid, curve) == pytest.approx(6.2825, abs=5e-4)


@pytest.mark.parametrize("first", [2e-9, 3e-9])
def test_samples_start_half_a_nanosecond_before_the_ramp(first):
    time, vd, vctrl = ramp_wave(lambda v: 6.2 + 0.3 * (v - 0.325), first=first)
    assert osc.ramp_start(time, vctrl) == pytest.approx(first, abs=1e-12)
    with pytest.raises(MeasureError):
        osc.ramp_start(time, np.full_like(vctrl, 0.325))


def test_main_writes_the_figures(tmp_path, capsys):
    (tmp_path / "osc_levels.txt").write_text("vr_lo = 0.372\nvr_mid = 0.6\nvr_hi = 0.81\n")
    for band in range(osc.BANDS):
        wave = ramp_wave(lambda v, band=band: 6.9 - 0.1 * band + 0.3 * (v - 0.35), step=2e-12, first=2e-9)
        write_ramp(tmp_path / f"osc_ramp_{band}.txt", wave)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 2.5\n")
    osc.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["f_low_ghz"]) == pytest.approx(6.9 - 1.5, abs=5e-4)
    assert float(printed["overlap_min_pct"]) == pytest.approx(100 * (0.15 - 0.1) / 0.15, abs=0.5)


def linear_bands(gain=0.3, step=0.1, count=16):
    grid = np.round(np.arange(0.3375, 0.8626, 0.0125), 6)
    return grid, [6.9 - step * k + gain * (grid - 0.35) for k in range(count)]


def test_figures_of_linear_bands():
    grid, curves = linear_bands()
    values = osc.figures(curves, grid, LEVELS)
    assert values["span_min_mhz"] == pytest.approx(150, rel=1e-6)
    assert values["overlap_min_pct"] == pytest.approx(100 * (0.15 - 0.1) / 0.15, rel=1e-6)
    assert values["kvco_flat_pct"] == pytest.approx(0, abs=1e-6)
    assert values["f_high_ghz"] == pytest.approx(7.05)
    assert values["f_low_ghz"] == pytest.approx(6.9 - 1.5)
    # 6.4 GHz sits in band 5 at 0.35 V and in band 6 at 0.683 V, nearer vr_mid
    assert values["band_6g4"] == 6
    assert values["vctrl_6g4_v"] == pytest.approx(0.35 + 0.1 / 0.3, abs=1e-6)
    assert values["kvco_6g4_mhz_v"] == pytest.approx(300, rel=1e-6)


@pytest.mark.parametrize("bad", [0, 15])
def test_flatness_is_the_worst_band_either_end(bad):
    grid, curves = linear_bands()
    # a bend of +40 % local gain above vr_mid in one band
    curves[bad] = curves[bad] + 0.12 * np.clip(grid - 0.6, 0, None)
    values = osc.figures(curves, grid, LEVELS)
    assert values["kvco_flat_band"] == bad
    assert 10 < values["kvco_flat_pct"] < 25


@pytest.mark.parametrize("narrow", [1, 14])
def test_overlap_is_the_worst_pair_either_end(narrow):
    grid, curves = linear_bands()
    curves[narrow] = curves[narrow] - 0.03
    values = osc.figures(curves, grid, LEVELS)
    assert values["overlap_min_pct"] == pytest.approx(100 * (0.15 - 0.13) / 0.15, rel=1e-6)


def test_falling_band_fails():
    grid, curves = linear_bands()
    curves[3] = curves[3][::-1]
    with pytest.raises(MeasureError):
        osc.figures(curves, grid, LEVELS)


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        osc.read_ramp(CASES / "osc_ramp_garbled.txt")
    with pytest.raises(MeasureError):
        osc.read_ramp(tmp_path / "none.txt")
    with pytest.raises(MeasureError):
        osc.read_levels(tmp_path / "none.txt")
    (tmp_path / "osc_levels.txt").write_text("vr_lo = 0.81\nvr_mid = 0.6\nvr_hi = 0.372\n")
    with pytest.raises(MeasureError):
        osc.read_levels(tmp_path / "osc_levels.txt")


def test_main_fails_on_a_missing_band(tmp_path):
    (tmp_path / "osc_levels.txt").write_text("vr_lo = 0.372\nvr_mid = 0.6\nvr_hi = 0.81\n")
    write_ramp(tmp_path / "osc_ramp_0.txt", ramp_wave(lambda v: 6.2 + 0.3 * (v - 0.325), step=2e-12))
    with pytest.raises(MeasureError):
        osc.main(tmp_path)


def test_cpu_seconds_sum_every_analysis(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("x = 1\nTotal analysis time (seconds) = 2.5\nTotal analysis time (seconds) = 1.25\n")
    assert osc.cpu_seconds(log) == pytest.approx(3.75)
    log.write_text("x = 1\n")
    with pytest.raises(MeasureError):
        osc.cpu_seconds(log)

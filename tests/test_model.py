import math
import pathlib

import numpy as np
import pytest

from model import loop, noise, tuning
from model.spicedata import ctrl_constants, device_spectra, read_ascii_raw
from tsuqa.edges import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
LPF = {"r1": 7.0e3, "c1": 55e-12, "c2": 1.35e-12, "r3": 5.9e3, "c3": 0.3e-12}


# filter and loop equations

def test_impedance_without_third_pole():
    f = 1e6
    s = 2j * np.pi * f
    values = dict(LPF, r3=1e-9, c3=1e-30)
    expected = 1 / (s * LPF["c2"] + 1 / (LPF["r1"] + 1 / (s * LPF["c1"])))
    assert loop.impedance([f], values)[0] == pytest.approx(expected, rel=1e-6)


def test_filter_values_recovered_from_ac():
    omega = 2 * np.pi * 1e6
    s = 1j * omega
    r1, c1, c2, r3, c3 = (LPF[k] for k in ("r1", "c1", "c2", "r3", "c3"))
    v_nz = (1 / (s * c1)) / (r1 + 1 / (s * c1))
    i_r3 = 1 / r3
    i_total = s * c2 + 1 / (r1 + 1 / (s * c1)) + i_r3
    v_ctrl = 1 / (1 + s * r3 * c3)
    values = loop.filter_values(omega, i_total, i_r3, v_nz, v_ctrl)
    for key in LPF:
        assert values[key] == pytest.approx(LPF[key], rel=1e-6)


def test_filter_values_refuse_a_negative_result():
    with pytest.raises(MeasureError):
        loop.filter_values(1e6, 1 + 0j, -1e-4 + 0j, 0.5 + 0j, 1 + 0j)


def test_count_and_trim():
    assert loop.count(6.4e9, 16, 512) == 4096
    assert loop.count(6.4e9, 15, 512) == 512 * 7
    assert loop.count(6.4e9 * (1 - 1e-6), 16, 512) == 4095
    # K0 M P / dcount = 100 * 16 * 8 / 400 = 32 -> code 31, with K0 in sixteenths
    assert loop.trim_code(1600, 16, 400) == 31
    assert loop.trim_code(1600, 16, 800) == 15
    assert loop.trim_code(1600, 16, 10) == 31
    assert loop.trim_code(16, 14, 4000) == 0
    with pytest.raises(MeasureError):
        loop.trim_code(1600, 16, 0)


def test_trim_in_sixteenths():
    # 201 / 16 * 16 * 8 / 80 = 20.1 -> 19, where K0 = 12 gives 19.2 -> 18
    assert loop.trim_code(201, 16, 80) == 19
    assert loop.trim_code(192, 16, 80) == 18
    # 200 / 16 * 14 * 7 / 50 = 24.5 rounds up -> 24; one sixteenth less is 24.38 -> 23
    assert loop.trim_code(200, 14, 50) == 24
    assert loop.trim_code(199, 14, 50) == 23
    for k0_x16 in (150, 192, 201, 223):
        for m, (p, _) in loop.MODES.items():
            for dcount in range(40, 120):
                expected = min(max(math.floor(k0_x16 * m * p / (16 * dcount) + 0.5) - 1, 0), 31)
                assert loop.trim_code(k0_x16, m, dcount) == expected


def test_tuning_inverse_and_slope():
    v = np.linspace(0.3, 0.9, 13)
    band = loop.Tuning(v, 6.2e9 + 3e8 * v)
    assert band.vctrl_for(6.4e9) == pytest.approx(2 / 3, abs=1e-6)
    assert band.kvco(0.6) == pytest.approx(3e8, rel=1e-6)
    with pytest.raises(MeasureError):
        band.vctrl_for(7e9)
    with pytest.raises(MeasureError):
        band(1.0)
    with pytest.raises(MeasureError):
        loop.Tuning([0.5, 0.4], [6e9, 6.1e9])


def test_choosable_bands():
    v = [0.372, 0.6, 0.81]
    bands = [loop.Tuning(v, [6.45e9, 6.5e9, 6.55e9]), loop.Tuning(v, [6.3e9, 6.38e9, 6.45e9]),
             loop.Tuning(v, [6.35e9, 6.42e9, 6.5e9]), loop.Tuning(v, [6.1e9, 6.2e9, 6.3e9])]
    assert loop.choosable_bands(bands, {"lo": 0.372, "hi": 0.81}) == [1, 2]
    with pytest.raises(MeasureError):
        loop.choosable_bands(bands[:1], {"lo": 0.372, "hi": 0.81})


def test_transfers_at_the_ends():
    params = {"lpf": LPF, "t_div_s": 1e-9}
    case = {"m": 16, "n": 32, "icp": 300e-6, "kvco": 250e6}
    freq = np.array([1e3, 1e9])
    shape = loop.transfers(params, case, freq)
    assert abs(shape["vco"][0]) < 1e-3
    assert abs(shape["vco"][1]) == pytest.approx(1, abs=1e-3)
    assert abs(shape["ref"][0]) == pytest.approx(32, rel=1e-3)


def test_summary_both_orders():
    a = {"f3db": 3e6, "peaking": 1.2, "pm": 60, "fc": 2e6}
    b = {"f3db": 5e6, "peaking": 0.8, "pm": 65, "fc": 3e6}
    for cases in ([a, b], [b, a]):
        result = loop.summary(cases)
        assert result["bw_min"] == 3e6 and result["bw_max"] == 5e6
        assert result["peaking"] == 1.2 and result["pm_min"] == 60
    with pytest.raises(MeasureError):
        loop.summary([])


def drift_params(icp=300e-6):
    """A pump whose gain in lock is icp at code 24, at every vctrl."""
    unit = icp / 25
    return {"vr": {"lo": 0.372, "hi": 0.81}, "vwin": {"lo": 0.372, "hi": 0.81},
            "pump_gain": {"codes": [0, 31], "v": [0.372, 0.81],
                          "a": [[unit, unit], [32 * unit, 32 * unit]]},
            "lpf": LPF, "t_div_s": 1e-9}


def test_drift_on_a_straight_line_keeps_the_gain():
    v = np.linspace(0.3, 0.9, 13)
    bands = [loop.Tuning(v, 6.22e9 + 3e8 * v)]
    freq = np.geomspace(1e3, 1e9, 600)
    cases, relocks = loop.drift_cases(drift_params(), bands, [0], 192, 512, freq,
                                      scales=(1.0,))
    assert relocks == [] and len(cases) == 6
    assert {c["shift"] for c in cases} == {-40e6, 40e6}
    for case in cases:
        assert case["kvco"] == pytest.approx(3e8, rel=1e-6)
    # 40 MHz at 300 MHz/V moves the lock point by 0.133 V either way
    locks = sorted(c["v_lock"] for c in cases if c["m"] == 16)
    assert locks[0] == pytest.approx(0.6 - 0.4 / 3, abs=1e-4)
    assert locks[1] == pytest.approx(0.6 + 0.4 / 3, abs=1e-4)
    down, up = (next(c for c in cases if c["m"] == 16 and c["shift"] == s)
                for s in (-40e6, 40e6))
    assert down["f3db"] == pytest.approx(up["f3db"], rel=1e-6)
    assert down["code"] == up["code"]


def test_drift_picks_the_worst_shift_in_both_orders():
    # the gain falls above 0.6 V, so the curve moved down (lock point up) is the slow one
    v = np.linspace(0.3, 0.9, 13)
    bands = [loop.Tuning(v, 6.22e9 + 3e8 * v - 1e8 * np.maximum(v - 0.6, 0) ** 2 / 0.3)]
    freq = np.geomspace(1e3, 1e9, 600)
    results = []
    for shifts in ((-40e6, 25e6), (25e6, -40e6)):
        cases, relocks = loop.drift_cases(drift_params(), bands, [0], 192, 512, freq,
                                          shifts=shifts, scales=(0.8, 1.25))
        assert relocks == [] and len(cases) == 12
        slowest = min(cases, key=lambda c: c["f3db"])
        fastest = max(cases, key=lambda c: c["f3db"])
        assert slowest["shift"] == -40e6 and slowest["icp"] < fastest["icp"]
        assert fastest["shift"] == 25e6
        assert slowest["kvco"] < 0.9 * fastest["kvco"]
        results.append(loop.summary(cases))
    assert results[0] == results[1]
    assert results[0]["bw_max"] / results[0]["bw_min"] > 1.25 / 0.8


def test_drift_out_of_the_window_is_a_relock():
    v = np.linspace(0.3, 0.9, 13)
    # 6.4 GHz at 0.4 V: 40 MHz more puts the lock point under vr_lo
    bands = [loop.Tuning(v, 6.28e9 + 3e8 * v)]
    freq = np.geomspace(1e3, 1e9, 600)
    cases, relocks = loop.drift_cases(drift_params(), bands, [0], 192, 512, freq)
    assert sorted(relocks) == [(0, 14, 40e6), (0, 15, 40e6), (0, 16, 40e6)]
    assert {c["shift"] for c in cases} == {-40e6} and len(cases) == 9
    with pytest.raises(MeasureError):
        loop.summary([])


def end_runs(temp, offset, slope, unit):
    """One temperature's runs: band 3 on a straight line, a flat pump gain per unit."""
    v = np.linspace(0.3, 0.9, 13)
    return {"temp": temp, "vr": {"lo": 0.372, "mid": 0.6, "hi": 0.81}, "t_div_s": 1e-9,
            "lpf": LPF, "bands": {"3": {"v": list(v), "f_hz": list(offset + slope * v)}},
            "pump_gain": {"codes": [4, 31], "v": [0.372, 0.81],
                          "a": [[unit * 5] * 2, [unit * 32] * 2]}}


def test_hold_runs_the_code_of_one_end_at_the_other():
    cold = end_runs(-40, 6.22e9, 3.0e8, 14e-6)
    hot = end_runs(105, 6.184e9, 3.6e8, 18e-6)
    ends = loop.temperature_ends({"temp": 27, "ends": [hot, cold]})
    freq = np.geomspace(1e3, 1e9, 600)
    cases, relocks = loop.hold_cases(ends, 192, 512, freq)
    assert relocks == [] and len(cases) == 6
    cold_hot = {c["m"]: c for c in cases if (c["cal_temp"], c["run_temp"]) == (-40, 105)}
    hot_cold = {c["m"]: c for c in cases if (c["cal_temp"], c["run_temp"]) == (105, -40)}
    vr = hot["vr"]
    for m in loop.MODES:
        # trimmed on the cold chord, run on the hot curve and pump, and the other way
        dcount, code = loop.trimmed(ends[-40.0]["bands"][3], vr, m, 192, 512)
        assert cold_hot[m]["code"] == code and cold_hot[m]["dcount"] == dcount
        assert cold_hot[m]["kvco"] == pytest.approx(3.6e8, rel=1e-6)
        assert cold_hot[m]["icp"] == pytest.approx(18e-6 * (code + 1), rel=1e-9)
        assert cold_hot[m]["v_lock"] == pytest.approx((6.4e9 - 6.184e9) / 3.6e8, abs=1e-4)
        _, code = loop.trimmed(ends[105.0]["bands"][3], vr, m, 192, 512)
        assert hot_cold[m]["code"] == code
        assert hot_cold[m]["icp"] == pytest.approx(14e-6 * (code + 1), rel=1e-9)
        assert cold_hot[m]["f3db"] > 1.3 * hot_cold[m]["f3db"]
    assert cold_hot[16]["code"] > hot_cold[16]["code"]


def test_hold_at_an_end_corner_uses_its_own_runs():
    corner = end_runs(105, 6.184e9, 3.6e8, 18e-6)
    corner["bands"] = [{"v": [0.372, 0.6, 0.81], "f_hz": [6.0e9, 6.1e9, 6.2e9]}] * 3 \
        + [corner["bands"]["3"]]
    cold = end_runs(-40, 6.22e9, 3.0e8, 14e-6)
    ends = loop.temperature_ends(dict(corner, ends=[cold]))
    assert sorted(ends[105.0]["bands"]) == [3]
    cases, relocks = loop.hold_cases(ends, 192, 512, np.geomspace(1e3, 1e9, 600))
    assert len(cases) == 6 and relocks == []


def test_hold_out_of_the_window_or_not_run_is_a_relock():
    cold = end_runs(-40, 6.22e9, 3.0e8, 14e-6)
    # 6.4 GHz at 0.85 V when hot, above vr_hi
    hot = end_runs(105, 6.4e9 - 0.85 * 3.0e8, 3.0e8, 18e-6)
    cases, relocks = loop.hold_cases(loop.temperature_ends({"temp": 27, "ends": [cold, hot]}),
                                     192, 512, np.geomspace(1e3, 1e9, 600))
    assert cases == [] and sorted(relocks) == [(3, m, -40.0, 105.0) for m in loop.MODES]
    hot["bands"] = {"5": hot["bands"]["3"]}
    cases, relocks = loop.hold_cases(loop.temperature_ends({"temp": 27, "ends": [cold, hot]}),
                                     192, 512, np.geomspace(1e3, 1e9, 600))
    assert cases == [] and len(relocks) == 3


def test_hold_needs_each_end_once():
    cold = end_runs(-40, 6.22e9, 3.0e8, 14e-6)
    with pytest.raises(MeasureError):
        loop.temperature_ends({"temp": 27, "ends": [cold]})
    with pytest.raises(MeasureError):
        loop.temperature_ends(dict(cold, temp=-40, ends=[cold]))
    with pytest.raises(MeasureError):
        loop.temperature_ends({"temp": 27, "ends": [cold, dict(cold, pump_gain={})]})


# noise

def test_jitter_of_a_flat_density():
    freq = np.geomspace(1e3, 1e9, 31)
    level = 1e-14
    expected = math.sqrt(level * (100e6 - 10e3)) / (2 * math.pi * 6.4e9)
    assert noise.jitter(freq, np.full(31, level), 6.4e9) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(MeasureError):
        noise.jitter(freq[6:], np.full(25, level), 6.4e9)
    with pytest.raises(MeasureError):
        noise.jitter(freq, np.full(31, -level), 6.4e9)


def test_isf_moments():
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    steps = 2.0 + 3.0 * np.cos(phases)
    rms, dc = noise.isf_moments(phases, steps)
    assert dc == pytest.approx(2.0, rel=1e-6)
    assert rms == pytest.approx(math.sqrt(4 + 4.5), rel=1e-6)
    with pytest.raises(MeasureError):
        noise.isf_moments(phases[:12] / 4, steps[:12])


def test_kick_response_sign_and_size():
    f0 = 6.4e9
    period = 1 / f0
    dt = 0.5e-12
    time = np.arange(0, 8e-9, dt)
    kicks = np.array([2e-9, 4.03e-9, 6.07e-9])
    shift = 0.2e-12
    offset = np.zeros_like(time)
    for t in kicks:
        offset[time > t] -= shift
    wave = np.sin(2 * np.pi * f0 * (time - offset))
    phases, steps = noise.kick_response(time, wave, kicks, 1e-15)
    assert np.allclose(steps, 2 * np.pi * shift / period / 1e-15, rtol=0.02)
    assert np.all((phases >= 0) & (phases < 2 * np.pi))
    with pytest.raises(MeasureError):
        noise.kick_response(time[:100], wave[:100], kicks, 1e-15)


def test_oscillator_phase_psd():
    freq = np.array([1e4, 1e6])
    psd = noise.oscillator_phase_psd(freq, 1e-22, np.array([1e-20, 0.0]), 1e13, 2e12)
    omega = 2 * np.pi * freq
    assert psd[1] == pytest.approx(1e26 * 1e-22 / omega[1] ** 2)
    assert psd[0] == pytest.approx((1e26 * 1e-22 + 4e24 * 1e-20) / omega[0] ** 2)


def test_pulsed_current_psd():
    freq = np.geomspace(1e3, 1e9, 31)
    white = 1e-21
    s_on = white * (1 + 1e6 / freq)
    mean = noise.pulsed_current_psd(freq, s_on, 0.04)
    assert mean[-1] == pytest.approx(0.04 * white * (1 + 1e-3),
                                     rel=2e-3)
    assert mean[0] == pytest.approx(0.04 * white + 0.04 ** 2 * white * 1e3, rel=2e-2)
    with pytest.raises(MeasureError):
        noise.pulsed_current_psd(freq, s_on, 1.5)


# tuning measurement

def test_staircase_ends():
    points, ends = tuning.staircase([0.3, 0.4, 0.5], 3e-9, 1.6e-9)
    assert np.allclose(ends, [3e-9, 4.6e-9, 6.2e-9])
    assert points[0] == (0.0, 0.3) and points[-1] == (6.2e-9, 0.5)


def test_level_frequencies_even_periods():
    dt = 0.5e-12
    time = np.arange(0, 6e-9, dt)
    f_levels = [6.3e9, 6.45e9]
    freq = np.where(time < 3e-9, f_levels[0], f_levels[1])
    # alternate cycles differ by 2 %, as qdiv's load does
    phase = np.cumsum(freq * dt)
    wobble = 1 + 0.02 * np.sign(np.sin(np.pi * phase))
    wave = np.sin(2 * np.pi * np.cumsum(freq * wobble * dt) / 1)
    found = tuning.level_frequencies(time, wave, [3e-9, 6e-9], 0.5e-9)
    assert found == pytest.approx(f_levels, rel=2e-3)
    with pytest.raises(MeasureError):
        tuning.level_frequencies(time, wave, [3e-9], 0.1e-9)


# raw files and the logic's constants

def test_ascii_raw_device_totals():
    names, data = read_ascii_raw(CASES / "noise_small_raw.txt")
    spectra = device_spectra(names, data)
    assert sorted(spectra) == ["n.xlpfn.xr1a.nr1", "n.xlpfn.xr3a.nr1"]
    assert spectra["n.xlpfn.xr1a.nr1"][1] == pytest.approx(2e-9)


def test_ascii_raw_garbled():
    with pytest.raises(MeasureError):
        read_ascii_raw(CASES / "noise_garbled_raw.txt")
    with pytest.raises(MeasureError):
        read_ascii_raw(CASES / "no_such_file.raw")


def test_ctrl_constants():
    values = ctrl_constants(CASES / "ctrl_pkg_small.sv")
    assert values == {"K0_X16": 1234, "W_K": 512}
    with pytest.raises(MeasureError):
        ctrl_constants(CASES / "ctrl_pkg_small.sv", ("K0_X16", "W_X"))
    with pytest.raises(MeasureError):
        ctrl_constants(CASES / "no_such_pkg.sv")


# bench helpers

def test_crossing_slew_of_a_sine():
    from model.bench import crossing_slew
    time = np.arange(0, 10e-9, 1e-12)
    wave = 0.4 * np.sin(2 * np.pi * 3.2e9 * time)
    assert crossing_slew(time, wave) == pytest.approx(0.4 * 2 * np.pi * 3.2e9, rel=1e-3)
    assert crossing_slew(time, -wave) == pytest.approx(0.4 * 2 * np.pi * 3.2e9, rel=1e-3)
    with pytest.raises(MeasureError):
        crossing_slew(time[:2500], wave[:2500])


def test_interpolate_code():
    from model.bench import interpolate_code
    table = {0: np.array([1.0, 10.0]), 16: np.array([3.0, 30.0]), 31: np.array([4.5, 45.0])}
    assert interpolate_code(8, table) == pytest.approx([2.0, 20.0])
    assert interpolate_code(31, table) == pytest.approx([4.5, 45.0])


def test_phase_noise_table():
    from model.plot import read_table
    freq, lines = read_table(CASES / "phase_noise_small.txt")
    assert list(lines) == ["tail", "pump_bias"]
    assert freq[1] == 1e6 and lines["pump_bias"][1] == 2e-13
    with pytest.raises(MeasureError):
        read_table(CASES / "phase_noise_garbled.txt")
    with pytest.raises(MeasureError):
        read_table(CASES / "no_such_table.txt")


class Folder:
    def path(self, name):
        return CASES / name


def test_snapshot_jitter_known_answer():
    from model.bench import snapshot_jitter
    nodes = [("na", 1e-9, 10e9, 1.2), ("nb", 1.1e-9, 20e9, 1.0)]
    total, count = snapshot_jitter(Folder(), "snap_small", nodes, 1.2)
    expected = (4e-12 ** 2 / 2 * (0.6 / 10e9) / 1e-4 ** 2
                + 6e-12 ** 2 / 2 * (0.5 / 20e9) / 2e-4 ** 2)
    assert total == pytest.approx(expected, rel=1e-9) and count == 2
    with pytest.raises(MeasureError):
        snapshot_jitter(Folder(), "snap_small", [("nz", 1e-9, 10e9, 1.2)], 1.2)
    with pytest.raises(MeasureError):
        snapshot_jitter(Folder(), "snap_small", [("nq", 1e-9, 10e9, 1.2)], 1.2)
    with pytest.raises(MeasureError):
        snapshot_jitter(Folder(), "snap_garbled", nodes[:1], 1.2)


def test_path_crossings_takes_the_last_crossing():
    from model.bench import path_crossings
    time = np.linspace(0, 1e-9, 1001)
    rising = np.clip((time - 0.2e-9) / 0.1e-9, 0, 1) * 1.2
    pulse = np.where((time > 0.3e-9) & (time < 0.6e-9), 1.2, 0.0)
    flat = np.full_like(time, 0.6)
    data = np.column_stack([time, rising, pulse, flat])
    columns = {"a": 1, "b": 2, "c": 3}
    found = path_crossings(time, data, columns, ("a", "b"), 0.0, 0.9e-9)
    assert found[0][0] == "a" and found[0][1] == pytest.approx(0.25e-9, abs=2e-12)
    assert found[0][2] == pytest.approx(1.2 / 0.1e-9, rel=1e-3)
    assert found[1][1] == pytest.approx(0.6e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        path_crossings(time, data, columns, ("c",), 0.0, 0.9e-9)
    with pytest.raises(MeasureError):
        path_crossings(time, data, columns, ("d",), 0.0, 0.9e-9)


def test_gate_noise_weights_sections_and_bounds_correlation():
    from model.bench import gate_noise

    ones = np.ones(3)
    equal = gate_noise({"gap": ones, "gan": ones, "gbp": ones, "gbn": ones})
    assert np.allclose(equal, 0.4 ** 2 + 0.6 ** 2)
    # one quiet gate: the common mode is half the noisy gate's amplitude
    half = gate_noise({"gap": 4 * ones, "gan": 0 * ones, "gbp": 0 * ones, "gbn": 0 * ones})
    assert np.allclose(half, (0.4 * 1.0) ** 2)
    with pytest.raises(KeyError):
        gate_noise({"gp": ones, "gn": ones})


def bare_bench(folder):
    from model import bench as model_bench
    bench = model_bench.Bench.__new__(model_bench.Bench)
    bench.header = pathlib.Path("header.sp")
    bench.netlist = pathlib.Path("cells.spice")
    bench.folder = folder
    bench.cpu = {}
    return bench


def test_block_deck_runs_the_configured_deck(tmp_path):
    bench = bare_bench(tmp_path)
    deck = bench.block_deck("force", "force").read_text().split("\n")
    body = pathlib.Path("benches/force.sp").read_text().split("\n")
    assert deck[0].startswith("* tsuqa model bench: force")
    assert deck[1:3] == [".include header.sp", ".include cells.spice"]
    assert deck[3:3 + len(body) - 1] == body[1:]
    config = tmp_path / "two.toml"
    config.write_text('[[bench]]\nname = "force"\ndeck = "benches/force.sp"\n'
                      '[[bench]]\nname = "force"\ndeck = "benches/powerup.sp"\n'
                      '[[bench]]\nname = "model"\ncommand = "python3 -m model.bench"\n')
    from tsuqa.loop import BenchError
    for name in ("force", "model", "widedet_missing"):
        with pytest.raises(BenchError):
            bench.block_deck(name, name, config)


def test_block_deck_cuts_whole_lines_only(tmp_path):
    from model import bench as model_bench
    from tsuqa.loop import BenchError
    bench = bare_bench(tmp_path)
    cuts = model_bench.BLOCK_CUTS["widedet"]
    deck = bench.block_deck("widedet", "widedet", replace=cuts).read_text().split("\n")
    body = pathlib.Path("benches/widedet.sp").read_text().split("\n")
    deck = deck[3:3 + len(body) - 1]
    assert len(deck) == len(body) - 1
    changed = [(old, new) for old, new in zip(body[1:], deck) if old != new]
    assert changed == [("let ncase = 10", "let ncase = 0"), ("let nsweeps = 4", "let nsweeps = 2")]
    # a line that is missing, or a part of a line, fails
    for replace in ({"let ncase = 11": "let ncase = 0"}, {"ncase = 10": "ncase = 0"}):
        with pytest.raises(BenchError):
            bench.block_deck("widedet", "widedet", replace=replace)


def test_plant_parameters_from_the_block_runs(tmp_path):
    import shutil

    from model import bench as model_bench
    from tsuqa.loop import BenchError
    cases = pathlib.Path("tests/cases")
    shutil.copy(cases / "force_tt_small.log", tmp_path / "force.log")
    shutil.copy(cases / "wake_tail_small.txt", tmp_path / "wake_tail.txt")
    shutil.copy(cases / "widedet_small.log", tmp_path / "widedet.log")
    vr = {"lo": 0.372, "mid": 0.6, "hi": 0.81}
    params = model_bench.plant_params(bare_bench(tmp_path), vr, -218e6)
    # the osc deck's pushing is per unit of tail current, the plant's per %
    assert params["wake"]["push_hz_per_pct"] == pytest.approx(-2.18e6)
    assert params["wake"]["tail_err_pct"][0] == pytest.approx(-60.0)
    assert params["wide_s"] == pytest.approx(41.5e-12)
    assert params["force"]["c1_release_v"] == pytest.approx(0.0920444e-3)
    (tmp_path / "wake_tail.txt").unlink()
    with pytest.raises(BenchError):
        model_bench.plant_params(bare_bench(tmp_path), vr, -218e6)

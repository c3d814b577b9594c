import json

import pytest

from model import loop, trimscan
from tsuqa.edges import MeasureError

LPF = {"r1": 7.0e3, "c1": 55e-12, "c2": 1.35e-12, "r3": 5.9e3, "c3": 0.3e-12}
V_FINE = [round(0.30 + 0.05 * k, 3) for k in range(13)]
VR = {"lo": 0.372, "mid": 0.6, "hi": 0.81}
GAIN = {"codes": [0, 31], "v": [0.372, 0.81], "a": [[16e-6, 16e-6], [512e-6, 512e-6]]}


def write_params(folder, curve, name="params.json"):
    """One choosable band on the given curve, one far band at three points."""
    params = {
        "vr": VR, "vwin": {"lo": VR["lo"], "hi": VR["hi"]},
        "bands": [{"v": V_FINE, "f_hz": [float(curve(v)) for v in V_FINE]},
                  {"v": [0.372, 0.6, 0.81], "f_hz": [6.0e9, 6.05e9, 6.1e9]}],
        "pump_gain": GAIN, "lpf": LPF, "t_div_s": 1e-9,
    }
    path = folder / name
    path.write_text(json.dumps(params))
    return path


def straight(v):
    return 6.22e9 + 3e8 * v


def test_half_step_reads_a_straight_line_like_the_chord(tmp_path):
    path = write_params(tmp_path, straight)
    params, bands, chosen = trimscan.load(path)
    assert chosen == [0]
    for m in loop.MODES:
        assert (trimscan.half_rule(201)(params, bands[0], m)
                == trimscan.chord_rule(201)(params, bands[0], m))


def test_drift_on_a_straight_line_is_the_spread(tmp_path):
    figures = trimscan.rows(write_params(tmp_path, straight), trimscan.chord_rule(201))
    assert figures["drift_bw_min_mhz"] == pytest.approx(figures["spread_bw_min_mhz"], rel=1e-9)
    assert figures["drift_bw_max_mhz"] == pytest.approx(figures["spread_bw_max_mhz"], rel=1e-9)
    assert figures["spread_bw_max_mhz"] / figures["spread_bw_min_mhz"] > 1.25


def test_rows_agree_with_the_bench_cases(tmp_path):
    def bent(v):
        return straight(v) - 1e8 * max(v - 0.6, 0.0) ** 2 / 0.3

    path = write_params(tmp_path, bent)
    params, bands, chosen = trimscan.load(path)
    cases, _ = loop.drift_cases(params, bands, chosen, 201, 512, trimscan.GRID)
    expected = loop.summary(cases)
    figures = trimscan.rows(path, trimscan.chord_rule(201))
    assert figures["drift_bw_min_mhz"] == pytest.approx(expected["bw_min"] / 1e6, rel=1e-9)
    assert figures["drift_peaking_db"] == pytest.approx(expected["peaking"], rel=1e-9)


def test_hold_rows_agree_with_the_bench_cases(tmp_path):
    path = write_params(tmp_path, straight)
    params = json.loads(path.read_text())
    cold = {"temp": -40, "vr": VR, "t_div_s": 1e-9, "lpf": LPF, "pump_gain": GAIN,
            "bands": {"0": {"v": V_FINE, "f_hz": [straight(v) + 30e6 for v in V_FINE]}}}
    path.write_text(json.dumps(dict(params, temp=105, ends=[cold])))
    cases, _ = loop.hold_cases(loop.temperature_ends(json.loads(path.read_text())), 201, 512,
                               trimscan.GRID)
    figures = trimscan.rows(path, trimscan.chord_rule(201), 201)
    assert len(cases) == 6
    assert figures["hold_bw_max_mhz"] == pytest.approx(loop.summary(cases)["bw_max"] / 1e6,
                                                       rel=1e-9)
    assert "hold_bw_max_mhz" not in trimscan.rows(path, trimscan.chord_rule(201))
    with pytest.raises(MeasureError):
        trimscan.rows(write_params(tmp_path, straight, "alone.json"), trimscan.chord_rule(201),
                      201)


def test_end_quarters_take_their_own_k0(tmp_path):
    # 6.4 GHz at 0.4 V lies in the lowest quarter of the span from vr_lo to vr_hi
    low = write_params(tmp_path, lambda v: 6.28e9 + 3e8 * v, "low.json")
    params, bands, _ = trimscan.load(low)
    plain = trimscan.chord_rule(201)(params, bands[0], 16)
    assert trimscan.chord_rule(201, ends_x16=201)(params, bands[0], 16) == plain
    assert trimscan.chord_rule(201, ends_x16=100)(params, bands[0], 16) < plain / 1.8
    # in the middle the outer value is not used
    middle = write_params(tmp_path, straight, "middle.json")
    params, bands, _ = trimscan.load(middle)
    assert (trimscan.chord_rule(201, ends_x16=100)(params, bands[0], 16)
            == trimscan.chord_rule(201)(params, bands[0], 16))


def test_floor_puts_the_high_case_on_the_limit(tmp_path):
    floor = trimscan.drift_floor(write_params(tmp_path, straight))
    # the low case runs at 0.64 of the gain that gives 6 MHz
    assert 6 * 0.5 < floor < 6 * 0.8


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        trimscan.load(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"vr\": ")
    with pytest.raises(MeasureError):
        trimscan.load(garbled)
    path = write_params(tmp_path, straight)
    params = json.loads(path.read_text())
    del params["lpf"]
    path.write_text(json.dumps(params))
    with pytest.raises(MeasureError):
        trimscan.load(path)
    path = write_params(tmp_path, lambda v: 6.0e9 + 1e8 * v)
    with pytest.raises(MeasureError):
        trimscan.load(path)


def test_command_prints_figures_and_fails_on_a_bad_file(tmp_path, capsys):
    path = write_params(tmp_path, straight)
    trimscan.main([str(path), "--k0-x16", "192", "201", "--floor"])
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 and lines[1].startswith("k0_x16 = 201")
    assert "drift_bw_min_mhz = " in lines[1] and "drift_floor_mhz = " in lines[1]
    with pytest.raises(SystemExit) as stop:
        trimscan.main([str(tmp_path / "none.json"), "--k0-x16", "201"])
    assert stop.value.code != 0

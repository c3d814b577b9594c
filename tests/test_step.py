import json
import math
import pathlib
import shutil

import numpy as np
import pytest

from model import step
from model.loop import impedance
from tsuqa import loop
from tsuqa.loop import BenchError

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parents[1]

N = 32
T_REF = 5e-9
TT_FILTER = {"r1": 7163.0, "c1": 54.59e-12, "c2": 1.375e-12, "r3": 5996.0, "c3": 0.311e-12}

# the small case's edges: errors grow by 32 / 6.39 GHz - 5 ns an edge
F_SMALL = 6.39e9


def reference_edges(count=11, first=4.45e-9):
    return first + T_REF * np.arange(count)


# phase-domain run

@pytest.mark.parametrize("f0", [6.39e9, 6.41e9])
@pytest.mark.parametrize("first_error", [130e-12, -130e-12])
def test_without_gain_the_error_grows_at_the_frequency_offset(f0, first_error):
    model = step.StepModel(TT_FILTER, 300e-6, f0, 0.0, 0.6, N)
    ref = reference_edges()
    errors = model.errors(ref, first_error, [0.6, 0.6, 0.6])
    expected = first_error + np.arange(ref.size) * (N / f0 - T_REF)
    assert errors == pytest.approx(expected, abs=1e-16)


def test_capacitor_loop_follows_its_recurrence():
    """With C2 alone (R1 open, R3-C3 a femtosecond), each up pulse ramps vctrl by
    Icp / C, so the oscillator's N cycles from one feedback edge to the next give
    f_a (T + e1 - e0) + K Icp e1^2 / (2 C) = N for the next error e1."""
    lpf = {"r1": 1e15, "c1": 1e-12, "c2": 1e-12, "r3": 10.0, "c3": 1e-16}
    capacitance = lpf["c2"] + lpf["c3"]
    icp, kvco, v0 = 300e-6, 300e6, 0.6
    f0 = N / T_REF
    model = step.StepModel(lpf, icp, f0, kvco, v0, N)
    errors = model.errors(reference_edges(5), 130e-12, [v0, v0, v0])

    expected = [130e-12]
    v = v0 + icp * expected[0] / capacitance
    for _ in range(4):
        f_a = f0 + kvco * (v - v0)
        a = kvco * icp / (2 * capacitance)
        c = f_a * (T_REF - expected[-1]) - N
        e_next = (-f_a + math.sqrt(f_a ** 2 - 4 * a * c)) / (2 * a)
        assert e_next > 0
        expected.append(e_next)
        v += icp * e_next / capacitance
    assert errors == pytest.approx(expected, abs=1e-15)


def test_late_feedback_speeds_the_oscillator_up():
    model = step.StepModel(TT_FILTER, 300e-6, 6.4e9, 300e6, 0.6, N)
    late = model.errors(reference_edges(), 130e-12, [0.6, 0.6, 0.6])
    early = model.errors(reference_edges(), -130e-12, [0.6, 0.6, 0.6])
    assert np.all(np.diff(late[:6]) < 0)
    assert np.all(np.diff(early[:6]) > 0)


# the figure

def test_identical_errors_agree_exactly():
    errors = np.array([130e-12, 100e-12, 40e-12, -5e-12])
    assert step.step_err_pct(errors, errors) == (0.0, 0)


def test_one_edge_twice_the_transistors_shows():
    e_tr = np.array([130e-12, 100e-12, 50e-12, 20e-12])
    e_model = e_tr.copy()
    e_model[2] = 100e-12
    pct, edge = step.step_err_pct(e_model, e_tr)
    assert pct == pytest.approx(100 * 50 / 130)
    assert edge == 2


def test_worst_difference_is_found_in_both_orders():
    e_tr = np.array([130e-12, 100e-12, 60e-12, 30e-12])
    first = e_tr + np.array([0, 20e-12, 5e-12, 0])
    last = e_tr + np.array([0, 5e-12, 0, -20e-12])
    assert step.step_err_pct(first, e_tr) == (pytest.approx(100 * 20 / 130), 1)
    assert step.step_err_pct(last, e_tr) == (pytest.approx(100 * 20 / 130), 3)


def test_figure_is_scaled_by_the_transistor_run():
    e_tr = np.array([-130e-12, -60e-12])
    e_model = np.array([-65e-12, -60e-12])
    assert step.step_err_pct(e_model, e_tr)[0] == pytest.approx(50.0)
    assert step.step_err_pct(e_tr, e_model)[0] == pytest.approx(100.0)


@pytest.mark.parametrize("e_model, e_tr", [
    ([1e-12, 2e-12], [1e-12]),
    ([], []),
    ([1e-12, 2e-12], [0.0, 0.0]),
    ([float("nan"), 2e-12], [1e-12, 2e-12]),
])
def test_errors_that_cant_be_compared_are_refused(e_model, e_tr):
    with pytest.raises(BenchError):
        step.step_err_pct(e_model, e_tr)


# a loop bench folder

def sine_run(path, vctrl, f_hz, stop=10e-9, dt=2e-12):
    time = np.arange(0.0, stop, dt)
    swing = 0.4 * np.sin(2 * np.pi * f_hz * time)
    table = np.column_stack([time, np.full(time.size, vctrl), 0.6 + swing, 0.6 - swing])
    np.savetxt(path, table, header="time v(xcore.vctrl) v(xcore.tkp) v(xcore.tkn)",
               comments="")


def build_folder(folder, step_s=1e-12, z_scale=1.0):
    """A loop run folder: the small start state and edges, the filter's table made from
    R1 7.2 kohm and R3 6 kohm, and the oscillator at 6.39 GHz on every force level."""
    shutil.copy(CASES / "lock_start_small.json", folder / "lock_start.json")
    shutil.copy(CASES / "lock_errors_small.txt", folder / "lock_errors.txt")
    shutil.copy(CASES / "lpf_caps_shown.txt", folder / "lpf_caps.txt")

    # the filter's subcircuit as signoff writes it, without end-of-line comments
    netlist = folder / "cells.spice"
    lines = (ROOT / "ip" / "lpf.sp").read_text().splitlines()
    netlist.write_text("\n".join(line.split(";")[0].rstrip() for line in lines) + "\n")

    lpf = {"r1": 7200.0, "c1": 13 * 4.5463e-12 + 30e-15, "c2": 1.3548e-12 + 20e-15,
           "r3": 6000.0, "c3": 2.9624e-13 + 15e-15}
    freq = np.logspace(4, 9, 201)
    z = z_scale * impedance(freq, lpf)
    np.savetxt(folder / "lpf.txt", np.column_stack([freq, z.real, z.imag]),
               header="frequency zre zim", comments="")

    for level, vctrl in (("lo", 0.372), ("mid", 0.6), ("hi", 0.81)):
        sine_run(folder / f"force_{level}.txt", vctrl, F_SMALL)
    for name in ("lock", "force_lo", "force_mid", "force_hi", "kvco_lo", "kvco_hi"):
        (folder / f"{name}.sp").write_text(f"* {name}\n.tran {step_s!r} 1e-08 0 {step_s!r}\n"
                                           ".end\n")
    return netlist, lpf


def test_filter_values_recover_r1_and_r3(tmp_path):
    netlist, lpf = build_folder(tmp_path)
    values = step.filter_values(tmp_path, netlist)
    for key in lpf:
        assert values[key] == pytest.approx(lpf[key], rel=1e-4)


def test_filter_table_that_no_lumped_filter_fits_is_refused(tmp_path):
    netlist, _ = build_folder(tmp_path, z_scale=2.0)
    with pytest.raises(BenchError):
        step.filter_values(tmp_path, netlist)


def test_folder_of_a_known_run_agrees(tmp_path):
    netlist, _ = build_folder(tmp_path)
    figures, e_model, e_tr = step.compare(tmp_path, netlist)
    assert figures["step_err_pct"] < 0.01
    assert figures["model_end_err_ps"] == pytest.approx(1e12 * e_tr[-1], abs=0.01)
    assert e_model[-1] - e_model[0] == pytest.approx(10 * (N / F_SMALL - T_REF), rel=1e-4)


def test_folder_with_one_edge_doubled_shows_it(tmp_path):
    netlist, _ = build_folder(tmp_path)
    table = np.loadtxt(tmp_path / "lock_errors.txt")
    table[4, 1] *= 2
    np.savetxt(tmp_path / "lock_errors.txt", table, header="t_ref_s error_s")
    figures, _, e_tr = step.compare(tmp_path, netlist)
    assert figures["step_err_edge"] == 4
    assert figures["step_err_pct"] == pytest.approx(100 * table[4, 1] / 2 / np.max(e_tr),
                                                    rel=1e-3)


def test_oscillator_measured_at_another_step_is_refused(tmp_path):
    netlist, _ = build_folder(tmp_path, step_s=2e-12)
    with pytest.raises(BenchError):
        step.compare(tmp_path, netlist)


def test_missing_inputs_are_refused(tmp_path):
    netlist, _ = build_folder(tmp_path)
    for name in ("lock_start.json", "lock_errors.txt", "lpf.txt", "force_mid.txt",
                 "kvco_hi.sp"):
        moved = tmp_path / name
        moved.rename(tmp_path / "aside")
        with pytest.raises(BenchError):
            step.compare(tmp_path, netlist)
        (tmp_path / "aside").rename(moved)
    with pytest.raises(BenchError):
        step.compare(tmp_path, tmp_path / "no_netlist.sp")


def test_garbled_start_is_refused(tmp_path):
    build_folder(tmp_path)
    shutil.copy(CASES / "lock_start_garbled.json", tmp_path / "lock_start.json")
    with pytest.raises(BenchError):
        step.read_start(tmp_path)


def test_garbled_errors_are_refused(tmp_path):
    build_folder(tmp_path)
    shutil.copy(CASES / "lock_errors_garbled.txt", tmp_path / "lock_errors.txt")
    with pytest.raises(BenchError):
        step.read_start(tmp_path)


@pytest.mark.parametrize("change", [
    {"icp_a": "300u"},
    {"kvco_hz_v": -1.0},
    {"first_error_s": 1.2e-10},
    {"filter_start_v": {"vcp": 0.6}},
    {"n": None},
])
def test_start_state_that_is_incomplete_or_inconsistent_is_refused(tmp_path, change):
    build_folder(tmp_path)
    start = json.loads((CASES / "lock_start_small.json").read_text())
    start.update(change)
    start = {key: value for key, value in start.items() if value is not None}
    (tmp_path / "lock_start.json").write_text(json.dumps(start))
    with pytest.raises(BenchError):
        step.read_start(tmp_path)


def test_errors_file_too_short_or_off_period_is_refused(tmp_path):
    build_folder(tmp_path)
    table = np.loadtxt(CASES / "lock_errors_small.txt")
    np.savetxt(tmp_path / "lock_errors.txt", table[:5])
    with pytest.raises(BenchError):
        step.read_start(tmp_path)
    table[6:, 0] += 0.2e-9
    np.savetxt(tmp_path / "lock_errors.txt", table)
    with pytest.raises(BenchError):
        step.read_start(tmp_path)


def test_command_prints_the_figures(tmp_path, capsys):
    build_folder(tmp_path)
    step.main([str(tmp_path)])
    printed = capsys.readouterr().out
    assert "step_err_pct = " in printed
    assert "model_end_err_ps = " in printed
    with pytest.raises(BenchError):
        step.main([])


def test_loop_bench_prints_the_comparison_or_fails(tmp_path):
    netlist, _ = build_folder(tmp_path)
    figures = loop.model_agreement(tmp_path, netlist)
    assert set(figures) == {"step_err_pct", "step_err_edge", "model_end_err_ps"}
    (tmp_path / "lpf.txt").unlink()
    with pytest.raises(loop.BenchError):
        loop.model_agreement(tmp_path, netlist)

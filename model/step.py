"""The loop's phase step in the phase domain, from the transistor lock run's own start."""

import json
import math
import pathlib
import sys

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, least_squares

from model.loop import impedance
from model.plant import filter_matrix
from tsuqa import edges, lockcheck
from tsuqa.edges import MeasureError
from tsuqa.loop import LAST, BenchError, settled_point

START_KEYS = ("step_s", "vctrl_preset_v", "filter_start_v", "icp_a", "kvco_hz_v", "n",
              "t_ref_s", "first_ref_edge_s", "first_error_s", "errors_file")

# The lumped R1-C1, C2, R3-C3 filter must follow the netlist's impedance table this
# closely. The rppd's own capacitance puts it 1.8 % off at 1 GHz.
FILTER_FIT_TOL = 0.03

# Reference edges may stray this far from T_ref apart (the refbuf's own jitter is fs).
PERIOD_TOL = 0.01


def read_start(folder):
    """The lock run's start state and its edge errors: (start, reference edges, errors)."""
    folder = pathlib.Path(folder)
    try:
        start = json.loads((folder / "lock_start.json").read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read lock_start.json: {error}") from None
    if not isinstance(start, dict):
        raise BenchError("lock_start.json holds no table")
    missing = [key for key in START_KEYS if key not in start]
    if missing:
        raise BenchError(f"lock_start.json lacks {', '.join(missing)}")
    for key in START_KEYS:
        if key in ("filter_start_v", "errors_file"):
            continue
        value = start[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise BenchError(f"lock_start.json: {key} is not a number")
    for key in ("step_s", "icp_a", "kvco_hz_v", "n", "t_ref_s"):
        if start[key] <= 0:
            raise BenchError(f"lock_start.json: {key} is not positive")
    nodes = start["filter_start_v"]
    if not isinstance(nodes, dict) or any(node not in nodes for node in
                                          ("vcp", "xlpf.nz", "vctrl")):
        raise BenchError("lock_start.json: no start voltage of vcp, xlpf.nz or vctrl")

    path = folder / str(start["errors_file"])
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read {path.name}: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < LAST + 1:
        raise BenchError(f"{path.name}: expected {LAST + 1} or more rows of two columns")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name}: a value is not finite")
    ref_edges, errors = table[:, 0], table[:, 1]
    spacing = np.diff(ref_edges)
    if np.any(np.abs(spacing / start["t_ref_s"] - 1) > PERIOD_TOL):
        raise BenchError(f"{path.name}: reference edges are not one period apart")
    if abs(ref_edges[0] - start["first_ref_edge_s"]) > 1e-15 or \
            abs(errors[0] - start["first_error_s"]) > 1e-15:
        raise BenchError(f"{path.name} does not start where lock_start.json does")
    return start, ref_edges, errors


def filter_values(folder, netlist):
    """R1, C1, C2, R3, C3 of the filter as it is netlisted.

    Each node's capacitance is what ngspice listed for the filter's capacitors (wiring
    included). R1 and R3 are fitted to the filter's impedance table from vcp to vctrl.
    """
    folder = pathlib.Path(folder)
    try:
        shown = (folder / "lpf_caps.txt").read_text()
        netlist_text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"can't read the filter's capacitors: {error}") from None
    try:
        caps, _ = lockcheck.filter_node_caps(netlist_text,
                                             lockcheck.shown_capacitances(shown), "xlpf")
        table = edges.read_wrdata(folder / "lpf.txt")
    except MeasureError as error:
        raise BenchError(str(error)) from None
    if set(caps) != {"vcp", "nz", "vctrl"}:
        raise BenchError(f"filter capacitors on {sorted(caps)}, not on vcp, nz and vctrl")
    if "zre" not in table or "zim" not in table:
        raise BenchError("lpf.txt has no zre and zim")
    freq, z = table["time"], table["zre"] + 1j * table["zim"]

    def misfit(kohm):
        lpf = {"r1": kohm[0] * 1e3, "r3": kohm[1] * 1e3, "c1": caps["nz"],
               "c2": caps["vcp"], "c3": caps["vctrl"]}
        relative = impedance(freq, lpf) / z - 1
        return np.concatenate([relative.real, relative.imag])

    fit = least_squares(misfit, [5.0, 5.0], bounds=([0.01, 0.01], [1e3, 1e3]))
    worst = float(np.max(np.abs(misfit(fit.x))))
    if not fit.success or worst > FILTER_FIT_TOL:
        raise BenchError(f"R1-C1, C2, R3-C3 follow the filter's table only within "
                         f"{100 * worst:.1f} %")
    return {"r1": fit.x[0] * 1e3, "c1": caps["nz"], "c2": caps["vcp"],
            "r3": fit.x[1] * 1e3, "c3": caps["vctrl"]}


def tran_step(deck):
    """Maximum step of a deck's .tran line."""
    try:
        text = pathlib.Path(deck).read_text()
    except OSError as error:
        raise BenchError(f"can't read {pathlib.Path(deck).name}: {error}") from None
    lines = [line.split() for line in text.lower().splitlines()
             if line.startswith(".tran")]
    if len(lines) != 1 or len(lines[0]) < 5:
        raise BenchError(f"{pathlib.Path(deck).name}: no .tran line with a maximum step")
    try:
        return float(lines[0][4])
    except ValueError:
        raise BenchError(f"{pathlib.Path(deck).name}: unparsed .tran line") from None


def oscillator(folder, start):
    """Frequency at the preset vctrl (quadratic through the force runs) and local gain.

    The force and gain runs must use the lock run's maximum step, because trap pulls an
    LC frequency down with the step.
    """
    folder = pathlib.Path(folder)
    for name in ("lock", "force_lo", "force_mid", "force_hi", "kvco_lo", "kvco_hi"):
        step = tran_step(folder / f"{name}.sp")
        if abs(step - start["step_s"]) > 1e-3 * start["step_s"]:
            raise BenchError(f"{name}.sp runs at a {step * 1e12:g} ps step, the lock run's "
                             f"start state at {start['step_s'] * 1e12:g} ps")
    try:
        points = [settled_point(folder / f"force_{level}.txt") for level in ("lo", "mid", "hi")]
    except MeasureError as error:
        raise BenchError(str(error)) from None
    v_points = [point[0] for point in points]
    if np.any(np.diff(v_points) <= 0):
        raise BenchError("the force runs' vctrl does not rise from vr_lo to vr_hi")
    f_points = [point[1] for point in points]
    f_preset = float(np.polyval(np.polyfit(v_points, f_points, 2), start["vctrl_preset_v"]))
    return f_preset, start["kvco_hz_v"]


class StepModel:
    """Tri-state PFD, pump, filter and a linear oscillator, run from edge to edge.

    The state is (vcp, C1's node, vctrl, integral of vctrl, 1). Between edges the pump
    current is constant, so one matrix exponential moves the filter exactly, and the
    oscillator's phase (cycles) follows from the integral of vctrl.
    """

    def __init__(self, lpf, icp, f0, kvco, v0, n):
        self.a = filter_matrix(lpf)
        self.c2 = lpf["c2"]
        self.icp = icp
        self.f0, self.kvco, self.v0, self.n = f0, kvco, v0, n

    def matrix(self, pump):
        m = np.zeros((5, 5))
        m[:4, :4] = self.a
        m[0, 4] = pump * self.icp / self.c2
        return m

    def advance(self, z, pump, dt):
        """State and phase advance (cycles) after dt with the pump at -1, 0 or +1."""
        moved = expm(self.matrix(pump) * dt) @ z
        return moved, (self.f0 - self.kvco * self.v0) * dt + self.kvco * (moved[3] - z[3])

    def run(self, ref_edges, first_error, start_v):
        """Feedback edges from a start with the filter at start_v (vcp, C1's node, vctrl)
        and the first feedback edge first_error after the first reference edge."""
        ref_edges = np.asarray(ref_edges, dtype=float)
        period = ref_edges[1] - ref_edges[0]
        t_end = ref_edges[-1] + period
        z = np.array([*start_v, 0.0, 1.0])
        feedback = [ref_edges[0] + first_error]

        # first pair: the pump runs between the two given edges
        if first_error >= 0:
            z, _ = self.advance(z, 1, first_error)
            pfd, next_ref = 0, 1
        else:
            pfd, next_ref = -1, 0
        t, phase, target = feedback[0], 0.0, float(self.n)

        while t < t_end:
            t_ref = ref_edges[next_ref] if next_ref < ref_edges.size else t_end
            z_ref, gain = self.advance(z, pfd, t_ref - t)
            if phase + gain >= target:
                def shortfall(dt):
                    return phase + self.advance(z, pfd, dt)[1] - target
                dt = brentq(shortfall, 0.0, t_ref - t, xtol=1e-18, rtol=4 * np.finfo(float).eps)
                z, gain = self.advance(z, pfd, dt)
                t, phase = t + dt, phase + gain
                feedback.append(t)
                target += self.n
                pfd = max(pfd - 1, -1)
            else:
                z, t, phase = z_ref, t_ref, phase + gain
                if next_ref < ref_edges.size:
                    pfd = min(pfd + 1, 1)
                    next_ref += 1
            if feedback[-1] < t - 2 * period:
                raise BenchError("the model's oscillator stalled")
        return np.array(feedback)

    def errors(self, ref_edges, first_error, start_v):
        """Phase error at every reference edge, paired as the loop bench pairs them."""
        feedback = self.run(ref_edges, first_error, start_v)
        return edges.phase_errors(ref_edges, feedback, ref_edges[1] - ref_edges[0])


def step_err_pct(e_model, e_tr):
    """100 max|e_model - e_tr| / max|e_tr| and the edge where the difference peaks."""
    e_model = np.asarray(e_model, dtype=float)
    e_tr = np.asarray(e_tr, dtype=float)
    if e_model.ndim != 1 or e_model.shape != e_tr.shape or e_tr.size == 0:
        raise BenchError("model and transistor errors differ in count or are empty")
    if not (np.all(np.isfinite(e_model)) and np.all(np.isfinite(e_tr))):
        raise BenchError("a phase error is not finite")
    scale = np.max(np.abs(e_tr))
    if scale == 0:
        raise BenchError("the transistor run shows no phase error to compare")
    difference = np.abs(e_model - e_tr)
    worst = int(np.argmax(difference))
    return float(100 * difference[worst] / scale), worst


def compare(folder, netlist):
    """Model against the transistor lock run in a loop bench folder: the figures, and
    the model's and the transistors' errors at each reference edge."""
    start, ref_edges, e_tr = read_start(folder)
    lpf = filter_values(folder, netlist)
    f0, kvco = oscillator(folder, start)
    nodes = start["filter_start_v"]
    model = StepModel(lpf, start["icp_a"], f0, kvco, start["vctrl_preset_v"], start["n"])
    try:
        e_model = model.errors(ref_edges, start["first_error_s"],
                               [nodes["vcp"], nodes["xlpf.nz"], nodes["vctrl"]])
        _, model_end = edges.lock_figures(e_model, LAST)
    except (MeasureError, ValueError) as error:
        raise BenchError(f"the model run failed: {error}") from None
    pct, worst = step_err_pct(e_model, e_tr)
    return {"step_err_pct": pct, "step_err_edge": worst,
            "model_end_err_ps": model_end * 1e12}, e_model, e_tr


def main(argv):
    if len(argv) != 1:
        raise BenchError("usage: python3 -m model.step LOOP_RUN_FOLDER")
    folder = pathlib.Path(argv[0])
    figures, e_model, e_tr = compare(folder, folder / "cells.spice")
    print("edge  e_tr_ps  e_model_ps")
    for index, (tr, mod) in enumerate(zip(e_tr, e_model)):
        print(f"{index:4d} {tr * 1e12:8.2f} {mod * 1e12:11.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"model comparison failed: {error}", file=sys.stderr)
        sys.exit(1)

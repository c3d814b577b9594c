"""The tsuqa loop in the phase domain, stepped from one reference edge to the next."""

import json
import math
import random

import numpy as np
from scipy.linalg import expm

# fcnt's gate synchroniser takes effect this many pre23 edges after the gate moves
GATE_SYNC_EDGES = 2

FCNT_BITS = 14

# forced nodes, in the order of the filter's state, and the force steps by target level
FORCE_NODES = ("vcp", "c1", "vctrl")
FORCE_STEPS = ("powerup", "lo", "hi", "mid")
LEVELS = ("mid", "lo", "hi", "hi")


def load(path):
    with open(path) as handle:
        params = json.load(handle)
    check(params)
    return params


def check(params):
    for key in ("vdd", "vr", "bands", "icp_a", "lpf", "vwin", "t_bias_s", "force", "wake",
                "wide_s"):
        if key not in params:
            raise ValueError(f"parameter file lacks {key}")
    if len(params["bands"]) != 16:
        raise ValueError("parameter file needs 16 bands")
    if len(params["icp_a"]) != 32:
        raise ValueError("parameter file needs 32 pump currents")
    for band in params["bands"]:
        v, f = band["v"], band["f_hz"]
        if len(v) < 2 or len(v) != len(f) or any(b <= a for a, b in zip(v, v[1:])):
            raise ValueError("every band needs two or more increasing vctrl points")
    for level in ("lo", "mid", "hi"):
        if not 0 < params["vr"][level] < params["vdd"]:
            raise ValueError(f"force level {level} outside the supply")
    taus = params["force"]["tau_s"]
    for node in FORCE_NODES:
        for step in FORCE_STEPS:
            if not 0 < taus[node][step] < 1e-6:
                raise ValueError(f"force time constant of {node} after {step} out of range")
    if not 0 <= params["force"]["c1_release_v"] < 0.1:
        raise ValueError("C1's node at the release out of range")
    wake = params["wake"]
    t, err = wake["t_s"], wake["tail_err_pct"]
    if len(t) < 2 or len(t) != len(err) or t[0] != 0 or any(b <= a for a, b in zip(t, t[1:])):
        raise ValueError("the wake table needs two or more increasing times from 0")
    if not all(-100 <= e <= 100 for e in err):
        raise ValueError("a tail error of the wake table is out of range")
    if not 0 < abs(wake["push_hz_per_pct"]) < 100e6:
        raise ValueError("pushing out of range")
    if not 0 < params["wide_s"] < 1e-9:
        raise ValueError("wide_s out of range")


def frequency(band, v):
    """Settled oscillator frequency of one band at vctrl v, extended by the end slopes."""
    vs, fs = band["v"], band["f_hz"]
    if v <= vs[0]:
        return fs[0] + (v - vs[0]) * (fs[1] - fs[0]) / (vs[1] - vs[0])
    if v >= vs[-1]:
        return fs[-1] + (v - vs[-1]) * (fs[-1] - fs[-2]) / (vs[-1] - vs[-2])
    return float(np.interp(v, vs, fs))


def filter_matrix(lpf):
    """dx/dt = A x for x = (vcp, C1's node, vctrl, integral of vctrl)."""
    r1, c1, c2, r3, c3 = (lpf[k] for k in ("r1", "c1", "c2", "r3", "c3"))
    return np.array([
        [-1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r1 * c2), 1 / (r3 * c2), 0.0],
        [1 / (r1 * c1), -1 / (r1 * c1), 0.0, 0.0],
        [1 / (r3 * c3), 0.0, -1 / (r3 * c3), 0.0],
        [0.0, 0.0, 1.0, 0.0],
    ])


def wake_offset_hz(wake, t_since):
    """Frequency offset of the oscillator t_since after pd fell or the supply came up: the
    pushing times the tail current's error, held at the table's last row after it."""
    err = float(np.interp(t_since, wake["t_s"], wake["tail_err_pct"]))
    return wake["push_hz_per_pct"] * err


class Plant:
    """Oscillator, dividers, fcnt, pump, filter, vwin and the PFD's wide flag around the
    ctrl logic.

    Every call of step() is one reference period with the logic's outputs held static.
    The pump charge of the period is the tri-state PFD's on-time times Icp(code), put on
    C2 at the reference edge, and the filter is then advanced exactly by exp(A T). While
    forced, vcp, C1's node and vctrl each settle to the level with the time constant that
    the force bench gives for that step.
    """

    def __init__(self, params, f_ref, seed=1):
        self.params = params
        self.f_ref = f_ref
        self.period = 1.0 / f_ref
        self.vr = params["vr"]
        self.c2 = params["lpf"]["c2"]
        self.step_matrix = expm(filter_matrix(params["lpf"]) * self.period)
        self.force = params["force"]
        self.wake = params["wake"]
        self.wide_s = params["wide_s"]
        self.random = random.Random(seed)

        # force step under way (the first after a supply start is the power-up one)
        self.force_step = "powerup"
        self.force_level = None
        self.last_frc = 0
        self.last_pd = 0
        self.woke_at = 0.0
        self.widest_s = 0.0

        self.t = 0.0
        self.x = np.zeros(4)
        self.phase = 0.0
        self.next_feedback = None
        self.pfd_state = 0
        self.pulse_start = 0.0
        self.last_error_s = 0.0
        self.f_offset_hz = 0.0
        self.last_f_hz = 0.0

        self.count = 0
        self.gate_open_from = None
        self.gate_pending = None
        self.last_gate = 0
        self.last_clr = 0

    # state read by the bench
    @property
    def vcp(self):
        return float(self.x[0])

    @property
    def vctrl(self):
        return float(self.x[2])

    def divide_ratio(self, outputs):
        return 2 * outputs["p"] + outputs["s"]

    def oscillator_hz(self, outputs, v):
        if outputs["pd"] or self.t < self.params["t_bias_s"]:
            return 0.0
        band = self.params["bands"][outputs["band"]]
        offset = self.f_offset_hz + wake_offset_hz(self.wake, self.t - self.woke_at)
        return max(frequency(band, v) + offset, 0.0)

    def pulse_index(self, phase, outputs):
        """pre23 output edges so far: P of them every N = 2 M oscillator cycles."""
        return math.floor(phase * outputs["p"] / (2 * self.divide_ratio(outputs)))

    def step(self, outputs):
        """Advance one reference period; return what the logic samples at its end."""
        if self.last_pd and not outputs["pd"]:
            self.woke_at = self.t
        self.last_pd = outputs["pd"]
        biased = not outputs["pd"] and self.t >= self.params["t_bias_s"]
        n_vco = 2 * self.divide_ratio(outputs)
        forced = outputs["frc"] and biased
        level_name = LEVELS[outputs["fsel"]]
        if forced and self.force_level is not None and level_name != self.force_level:
            self.force_step = level_name
        if forced:
            self.force_level = level_name
        elif self.last_frc and not outputs["frc"]:
            self.release(self.vr[self.force_level])
        self.last_frc = int(bool(forced))

        # oscillator over the period without this period's pump charge
        free = self.step_matrix @ self.x
        v_mean = (free[3] - self.x[3]) / self.period
        f_free = self.oscillator_hz(outputs, v_mean)

        # fcnt gate and clear, synchronised on its own clock
        start_index = self.pulse_index(self.phase, outputs)
        self.update_gate(outputs, start_index)

        # tri-state PFD: reference edge now, feedback edges where the phase passes N
        if self.next_feedback is None:
            self.next_feedback = (math.floor(self.phase / n_vco) + 1) * n_vco
        on_time = self.pfd_period(f_free, n_vco)

        if outputs["frc"] or not biased:
            charge = 0.0
        else:
            charge = self.params["icp_a"][outputs["icp"]] * on_time

        # filter: charge onto C2, then the exact step; the force holds all three nodes
        kicked = self.x.copy()
        kicked[0] += charge / self.c2
        new = self.step_matrix @ kicked
        if forced:
            level = self.vr[level_name]
            for index, node in enumerate(FORCE_NODES):
                decay = math.exp(-self.period / self.force["tau_s"][node][self.force_step])
                new[index] = level + (self.x[index] - level) * decay
            new[3] = self.x[3] + self.period * 0.5 * (new[2] + self.x[2])
        v_mean = (new[3] - self.x[3]) / self.period
        self.last_f_hz = self.oscillator_hz(outputs, v_mean)
        self.phase += self.last_f_hz * self.period
        self.x = new
        self.t += self.period

        return {
            "lo": int(self.vcp < self.params["vwin"]["lo"]),
            "hi": int(self.vcp > self.params["vwin"]["hi"]),
            "wide": int(self.widest_s > self.wide_s),
            "q": self.read_fcnt(outputs),
        }

    def release(self, level):
        """The force lets go: C1's node is left where the force bench leaves it, on the
        side it came from."""
        side = 1.0 if self.x[1] >= level else -1.0
        self.x[1] = level + side * self.force["c1_release_v"]

    def pfd_period(self, f_hz, n_vco):
        """Signed up-minus-down time of the period starting at a reference edge.

        The phase is taken linear over the period. last_error_s is the width of the last
        pulse that ended (positive when the feedback edge came late), and widest_s the
        widest up-minus-dn edge difference of the period, an open pulse counted by its age.
        """
        self.widest_s = 0.0
        if self.pfd_state == -1:
            self.last_error_s = -(self.t - self.pulse_start)
            self.widest_s = self.t - self.pulse_start
        if self.pfd_state == 0:
            self.pulse_start = self.t
        self.pfd_state = min(self.pfd_state + 1, 1)

        on_time = 0.0
        elapsed = 0.0
        while f_hz > 0:
            to_edge = max((self.next_feedback - self.phase) / f_hz, 0.0)
            if to_edge >= self.period:
                break
            on_time += self.pfd_state * (to_edge - elapsed)
            elapsed = to_edge
            if self.pfd_state == 1:
                self.last_error_s = self.t + to_edge - self.pulse_start
                self.widest_s = max(self.widest_s, self.last_error_s)
            else:
                self.pulse_start = self.t + to_edge
            self.pfd_state = max(self.pfd_state - 1, -1)
            self.next_feedback += n_vco
        on_time += self.pfd_state * (self.period - elapsed)
        if self.pfd_state != 0:
            self.widest_s = max(self.widest_s, self.t + self.period - self.pulse_start)
        return on_time

    def update_gate(self, outputs, index):
        if outputs["clr"]:
            self.count = 0
            self.gate_open_from = None
            self.gate_pending = None
        elif outputs["gate"] != self.last_gate or (self.last_clr and outputs["gate"]):
            self.gate_pending = (outputs["gate"], index + GATE_SYNC_EDGES)
        self.last_gate = outputs["gate"]
        self.last_clr = outputs["clr"]

    def settle_gate(self, index):
        if self.gate_pending is None or index < self.gate_pending[1]:
            return
        level, at = self.gate_pending
        self.gate_pending = None
        if level and self.gate_open_from is None:
            self.gate_open_from = at
        elif not level and self.gate_open_from is not None:
            self.count += at - self.gate_open_from
            self.gate_open_from = None

    def read_fcnt(self, outputs):
        """fcnt's bits as the logic samples them; a running counter has a carry in flight."""
        index = self.pulse_index(self.phase, outputs)
        self.settle_gate(index)
        wrap = (1 << FCNT_BITS) - 1
        if self.gate_open_from is None:
            return self.count & wrap
        now = (self.count + index - self.gate_open_from) & wrap
        before = (now - 1) & wrap
        settled = (1 << self.random.randint(0, FCNT_BITS)) - 1
        return (now & settled) | (before & ~settled & wrap)

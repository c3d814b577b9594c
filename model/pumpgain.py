"""The PFD and pump's gain in lock: charge per unit of edge offset at the PFD inputs."""

import numpy as np

from tsuqa import edges
from tsuqa.edges import MeasureError

# how far a lock point may lie outside the levels run before it counts as outside
LEVEL_MARGIN = 0.01


def cycle_charges(time, current, refb, div, level, centres, period):
    """Edge offset (div minus refb at the PFD inputs) and pump charge of each cycle.

    Each cycle is the window of one period centred on a reference source edge; the
    charge is the integral of the current into vcp over it.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape:
        raise MeasureError("time and current differ in length")
    ref_rise = edges.crossings(time, refb, level)
    div_rise = edges.crossings(time, div, level)
    offsets, charges = [], []
    for centre in centres:
        start, stop = centre - period / 2, centre + period / 2
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"the cycle at {centre * 1e9:.3f} ns is not in the run")
        ref_in = ref_rise[(ref_rise >= start) & (ref_rise < stop)]
        div_in = div_rise[(div_rise >= start) & (div_rise < stop)]
        if ref_in.size != 1 or div_in.size != 1:
            raise MeasureError(f"the cycle at {centre * 1e9:.3f} ns has {ref_in.size} "
                               f"reference and {div_in.size} feedback edges, not one each")
        inside = (time > start) & (time < stop)
        t = np.concatenate([[start], time[inside], [stop]])
        i = np.interp(t, time, current)
        offsets.append(div_in[0] - ref_in[0])
        charges.append(np.trapezoid(i, t))
    return np.array(offsets), np.array(charges)


def charge_slope(offsets, charges):
    """dQ/d(offset) (A) where the charge crosses zero.

    A parabola is fitted through the points, and its slope is taken at its zero inside
    the offsets run. Where it has none there, the end of the range nearest zero charge
    is taken.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.size < 3:
        raise MeasureError("the charge slope needs three or more offsets with a charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("an offset or charge is not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) < 1e-12):
        raise MeasureError("two offsets lie within 1 ps of each other")
    centre = offsets.mean()
    fit = np.polyfit(offsets - centre, charges, 2)
    roots = [r.real + centre for r in np.roots(fit) if abs(r.imag) < 1e-18]
    inside = [r for r in roots if offsets[0] <= r <= offsets[-1]]
    if inside:
        at = min(inside, key=lambda r: abs(r - centre))
    else:
        at = offsets[np.argmin(np.abs(np.polyval(fit, offsets - centre)))]
    slope = float(np.polyval(np.polyder(fit), at - centre))
    if slope <= 0:
        raise MeasureError(f"the charge falls as the feedback lags ({slope * 1e6:.1f} uA)")
    return slope


class PumpGain:
    """Charge slope in lock by pump code and vcp: linear between the codes and levels
    run, per unit of (code + 1), and that unit held beyond the end codes."""

    def __init__(self, codes, levels, slopes):
        codes = np.asarray(codes, dtype=float)
        levels = np.asarray(levels, dtype=float)
        slopes = np.asarray(slopes, dtype=float)
        if codes.ndim != 1 or levels.ndim != 1 or slopes.shape != (codes.size, levels.size):
            raise MeasureError(f"pump gain table of shape {slopes.shape} for "
                               f"{codes.size} codes and {levels.size} levels")
        if codes.size < 2 or levels.size < 2 or np.any(np.diff(codes) <= 0) \
                or np.any(np.diff(levels) <= 0):
            raise MeasureError("pump gain codes and levels must be two or more, rising")
        if not np.all(np.isfinite(slopes)) or np.any(slopes <= 0):
            raise MeasureError("a pump gain is not positive")
        self.codes, self.levels = codes, levels
        self.unit = slopes / (codes[:, None] + 1)

    @classmethod
    def from_table(cls, table):
        try:
            return cls(table["codes"], table["v"], table["a"])
        except (KeyError, TypeError) as error:
            raise MeasureError(f"pump gain table without {error}") from None

    def table(self):
        return {"codes": self.codes.tolist(), "v": self.levels.tolist(),
                "a": (self.unit * (self.codes[:, None] + 1)).tolist()}

    def __call__(self, code, vcp):
        if not (self.levels[0] - LEVEL_MARGIN <= vcp <= self.levels[-1] + LEVEL_MARGIN):
            raise MeasureError(f"vcp {vcp:.3f} V lies outside the pump gain's levels "
                               f"{self.levels[0]:.3f} to {self.levels[-1]:.3f} V")
        per_level = [np.interp(code, self.codes, self.unit[:, k])
                     for k in range(self.levels.size)]
        return float((code + 1) * np.interp(vcp, self.levels, per_level))

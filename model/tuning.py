"""Settled oscillator frequency at each level of a vctrl staircase."""

import numpy as np

from tsuqa import edges
from tsuqa.edges import MeasureError


def staircase(levels, t_first, t_hold, edge=10e-12):
    """PWL points of a staircase: the first level held t_first, each next t_hold.

    Returns (points, ends) where ends are the times each level is left.
    """
    points, ends = [], []
    t = 0.0
    for k, level in enumerate(levels):
        if k:
            points.append((t + edge, level))
        t += t_first if k == 0 else t_hold
        points.append((t, level))
        ends.append(t)
    points.insert(0, (0.0, levels[0]))
    return points, np.array(ends)


def level_frequencies(time, tank, ends, window):
    """Frequency over the last `window` of each level, from an even number of periods.

    qdiv loads the tank differently on alternate cycles, so an odd count of periods
    would carry half of that difference.
    """
    rising = edges.crossings(time, tank, 0.0)
    result = []
    for end in ends:
        inside = rising[(rising > end - window) & (rising <= end)]
        periods = (inside.size - 1) // 2 * 2
        if periods < 2:
            raise MeasureError(f"fewer than two periods before {end * 1e9:.2f} ns")
        result.append(periods / (inside[periods] - inside[0]))
    return np.array(result)

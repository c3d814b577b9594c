"""Loop gain margins from a filter's measured transimpedance."""

import numpy as np

from tsuqa.edges import MeasureError


def open_loop(freq, z, icp, kvco, n, t_ref):
    """G(j w) = Icp Z Kvco exp(-j w T_ref / 2) / (N j w), Kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return icp * np.asarray(z) * kvco * np.exp(-s * t_ref / 2) / (n * s)


def margins(freq, z, icp, kvco, n, t_ref):
    """Crossover, phase margin, closed-loop -3 dB bandwidth and peaking.

    The closed loop is G / (1 + G), normalised to its low-frequency gain of one.
    Returns (fc_hz, pm_deg, f3db_hz, peaking_db).
    """
    freq = np.asarray(freq, dtype=float)
    if freq.size < 10 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency grid too short or not rising")
    if icp <= 0 or kvco <= 0:
        raise MeasureError(f"loop gain sign is wrong (Icp {icp}, Kvco {kvco})")
    gain = open_loop(freq, z, icp, kvco, n, t_ref)
    magnitude = np.abs(gain)
    if not (magnitude[0] > 1 > magnitude[-1]):
        raise MeasureError("open-loop gain does not cross one inside the grid")
    cross = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][0]
    logf = np.log(freq[cross:cross + 2])
    logm = np.log(magnitude[cross:cross + 2])
    fc = float(np.exp(logf[0] - logm[0] * (logf[1] - logf[0]) / (logm[1] - logm[0])))
    phase = np.unwrap(np.angle(gain))
    pm = 180 + np.degrees(np.interp(np.log(fc), np.log(freq), phase))

    closed = np.abs(gain / (1 + gain))
    closed_db = 20 * np.log10(closed)
    peaking = max(0.0, float(closed_db.max()))
    below = np.nonzero(closed_db < -3.0103)[0]
    if below.size == 0:
        raise MeasureError("closed loop never falls 3 dB inside the grid")
    k = below[0]
    f3db = float(np.exp(np.interp(-3.0103, [closed_db[k], closed_db[k - 1]],
                                  [np.log(freq[k]), np.log(freq[k - 1])])))
    return fc, float(pm), f3db, peaking

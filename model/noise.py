"""Impulse sensitivity from charge kicks, and phase noise and jitter by source."""

import numpy as np

from tsuqa import edges
from tsuqa.edges import MeasureError

F_LOW = 10e3
F_HIGH = 100e6


def kick_response(time, tank, kicks, charge, before=0.8e-9, settle=0.5e-9, after=0.8e-9):
    """Phase step per charge (rad/C) and the oscillator's phase at each kick.

    The tank's rising zero crossings are fitted with one period before each kick and
    after it has settled; the step is the shift of the crossings at the kick. A kick
    that advances the oscillator gives a positive step.
    """
    rising = edges.crossings(time, tank, 0.0)
    if rising.size < 20:
        raise MeasureError("the oscillator shows too few crossings in the kick run")
    steps, phases = [], []
    for t_kick in kicks:
        pre = (rising > t_kick - before) & (rising < t_kick)
        post = (rising > t_kick + settle) & (rising < t_kick + settle + after)
        if pre.sum() < 3 or post.sum() < 3:
            raise MeasureError(f"too few crossings around the kick at {t_kick * 1e9:.3f} ns")
        index = np.arange(rising.size)
        period, offset = np.polyfit(index[pre], rising[pre], 1)
        shift = np.mean(rising[post] - (offset + period * index[post]))
        last = rising[pre][-1]
        phases.append(2 * np.pi * (((t_kick - last) / period) % 1.0))
        steps.append(-2 * np.pi * shift / period / charge)
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(steps)[order]


def isf_moments(phases, steps):
    """rms and mean of the sensitivity over the cycle, from kicks at spread phases.

    The kicks fall at uneven phases, so each is weighted by the share of the cycle
    nearest to it.
    """
    phases = np.asarray(phases, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if phases.size < 8:
        raise MeasureError("too few kicks to sample the cycle")
    if np.any(np.diff(phases) < 0):
        raise MeasureError("kick phases must be sorted")
    cells = np.diff(np.concatenate([[phases[-1] - 2 * np.pi], phases, [phases[0] + 2 * np.pi]]))
    weight = (cells[:-1] + cells[1:]) / 2
    if weight.max() > 4 * 2 * np.pi / phases.size:
        raise MeasureError("the kicks leave a gap in the cycle")
    weight = weight / weight.sum()
    return float(np.sqrt(np.sum(weight * steps ** 2))), float(np.sum(weight * steps))


def oscillator_phase_psd(freq, white_a2, flicker_a2, h_rms, h_dc):
    """One-sided phase PSD (rad^2/Hz) of the free oscillator from its tank's noise:
    white current noise through the ISF's rms, flicker through its mean."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return (h_rms ** 2 * white_a2 + h_dc ** 2 * np.asarray(flicker_a2)) / omega ** 2


def pulsed_current_psd(freq, s_on, duty, f_white=100e6):
    """Mean PSD of a noise current that flows only for a share `duty` of each cycle.

    Noise much faster than the on-time is sampled in full every cycle and scales with
    duty. Slow noise (the mirrors' flicker) gives a charge of i_n t_on a cycle, so its
    PSD scales with duty squared. The level at f_white is taken as the fast part.
    """
    freq = np.asarray(freq, dtype=float)
    s_on = np.asarray(s_on, dtype=float)
    if not 0 < duty < 1:
        raise MeasureError(f"on-time share {duty} is not between 0 and 1")
    white = min(float(np.exp(np.interp(np.log(f_white), np.log(freq), np.log(s_on)))),
                float(s_on.min()))
    return duty * white + duty ** 2 * (s_on - white)


def frequency_to_phase(freq, s_f):
    """Phase PSD (rad^2/Hz) from a frequency PSD (Hz^2/Hz)."""
    return np.asarray(s_f) / np.asarray(freq, dtype=float) ** 2


def jitter(freq, s_phi, f_out, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter (s) of a one-sided phase PSD at f_out, integrated f_low to f_high."""
    freq = np.asarray(freq, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if freq[0] > f_low or freq[-1] < f_high or np.any(np.diff(freq) <= 0):
        raise MeasureError("the noise grid does not span the integration band")
    if np.any(s_phi < 0) or not np.all(np.isfinite(s_phi)):
        raise MeasureError("a phase noise density is negative or not finite")
    grid = np.geomspace(f_low, f_high, 2001)
    # log-log interpolation, as the densities follow powers of f
    density = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(s_phi, 1e-300))))
    return float(np.sqrt(np.trapezoid(density, grid)) / (2 * np.pi * f_out))


def rss(values):
    return float(np.sqrt(np.sum(np.square(values))))

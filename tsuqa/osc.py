"""Tuning figures of the osc bench from its vctrl ramps, one file a band."""

import os
import pathlib
import re
import sys

import numpy as np

from tsuqa.edges import MeasureError

BANDS = 16
V_LOW, V_HIGH = 0.35, 0.85
WINDOW = 0.0175
TABLE_STEP = 0.025
GRID_STEP = 0.0125
F_TARGET = 6.4
LEAD = 0.5e-9


def read_ramp(path):
    """Columns of time, vd and vctrl from a band's wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[1] != 4 or data.shape[0] < 100:
        raise MeasureError(f"{path}: expected wrdata rows of time, vd, time, vctrl")
    return data[:, 0], data[:, 1], data[:, 3]


def rising_crossings(time, signal):
    k = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    return time[k] - signal[k] * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def ramp_start(time, vctrl):
    """Time of the last sample before vctrl leaves its starting level."""
    moved = np.nonzero(np.abs(vctrl - vctrl[0]) > 1e-6)[0]
    if moved.size == 0:
        raise MeasureError("vctrl does not ramp")
    return time[moved[0] - 1]


def samples(time, vd, vctrl, t_start):
    """Frequency (GHz) over every two periods after t_start, against vctrl at their middle.

    Two periods, an even number, because qdiv loads the tank differently on
    alternate cycles."""
    edges = rising_crossings(time, vd)
    edges = edges[edges > t_start]
    if edges.size < 8:
        raise MeasureError("too few oscillator cycles in the ramp")
    middle = (edges[2:] + edges[:-2]) / 2
    freq = 2 / (edges[2:] - edges[:-2]) / 1e9
    return middle, np.interp(middle, time, vctrl), freq


def branch_value(v, f, at):
    """Frequency at one vctrl from a straight line through the samples within WINDOW."""
    near = np.abs(v - at) <= WINDOW + 1e-9
    if np.count_nonzero(near) < 2:
        raise MeasureError(f"fewer than two samples near vctrl {at:.4f} V")
    slope, offset = np.polyfit(v[near], f[near], 1)
    return slope * at + offset


def band_curve(time, vd, vctrl, grid, t_start):
    """Frequency on the grid, the mean of the rising and the falling ramp.

    The varactor's gates lag a moving vctrl by the same amount either way, so the
    mean of the two ramps is the settled curve."""
    middle, v, f = samples(time, vd, vctrl, t_start)
    t_turn = time[np.argmax(vctrl)]
    up, down = middle < t_turn, middle > t_turn
    if np.ptp(vctrl) <= 0:
        raise MeasureError("vctrl does not ramp")
    rising = np.array([branch_value(v[up], f[up], at) for at in grid])
    falling = np.array([branch_value(v[down], f[down], at) for at in grid])
    return (rising + falling) / 2


def local_gain(grid, freq, at):
    """MHz/V from the curve 25 mV apart around one vctrl."""
    a, b = at - TABLE_STEP / 2, at + TABLE_STEP / 2
    return 1e3 * (np.interp(b, grid, freq) - np.interp(a, grid, freq)) / (b - a)


def figures(curves, grid, levels):
    """Every tuning figure from the bands' curves (GHz on grid) and the ladder levels."""
    lo, mid, hi = levels
    count = len(curves)
    f_low_end = np.array([np.interp(V_LOW, grid, c) for c in curves])
    f_high_end = np.array([np.interp(V_HIGH, grid, c) for c in curves])
    span = f_high_end - f_low_end
    if np.any(span <= 0):
        raise MeasureError("a band's frequency does not rise with vctrl")

    # Band k + 1 lies below band k, so their overlap is judged against band k + 1.
    overlap = [100 * (f_high_end[k + 1] - f_low_end[k]) / span[k + 1] for k in range(count - 1)]

    chord = np.array([1e3 * (np.interp(hi, grid, c) - np.interp(lo, grid, c)) / (hi - lo)
                      for c in curves])
    at_mid = np.array([np.interp(mid, grid, c) for c in curves])
    flat = []
    for k, c in enumerate(curves):
        steps = [abs(at_mid[k] - at_mid[j]) for j in (k - 1, k + 1) if 0 <= j < count]
        half = 1e3 * max(steps) / chord[k] / 2
        points = grid[(grid >= mid - half - 1e-9) & (grid <= mid + half + 1e-9)
                      & (grid >= grid[0] + TABLE_STEP / 2) & (grid <= grid[-1] - TABLE_STEP / 2)]
        if points.size == 0:
            raise MeasureError(f"band {k}: no point in the lock range")
        ratios = [local_gain(grid, c, v) / chord[k] for v in points]
        flat.append(100 * max(abs(r - 1) for r in ratios))

    # the band that holds 6.4 GHz nearest mid-range
    hit_band, hit_v = -1, 0.0
    for k, c in enumerate(curves):
        inside = (grid >= V_LOW) & (grid <= V_HIGH)
        v, f = grid[inside], c[inside]
        if f[0] <= F_TARGET < f[-1]:
            v_hit = float(np.interp(F_TARGET, f, v))
            if hit_band < 0 or abs(v_hit - mid) < abs(hit_v - mid):
                hit_band, hit_v = k, v_hit
    if hit_band < 0:
        raise MeasureError("no band reaches 6.4 GHz")

    return {
        "f_low_ghz": float(np.min(f_low_end)),
        "f_high_ghz": float(np.max(f_high_end)),
        "overlap_min_pct": float(min(overlap)),
        "kvco_min_mhz_v": float(np.min(span) / (V_HIGH - V_LOW) * 1e3),
        "kvco_max_mhz_v": float(np.max(span) / (V_HIGH - V_LOW) * 1e3),
        "span_min_mhz": float(1e3 * np.min(span)),
        "kvco_chord_min_mhz_v": float(np.min(chord)),
        "kvco_flat_pct": float(max(flat)),
        "kvco_flat_band": int(np.argmax(flat)),
        "band_6g4": hit_band,
        "vctrl_6g4_v": hit_v,
        "kvco_6g4_mhz_v": float(local_gain(grid, curves[hit_band], hit_v)),
    }


def read_levels(path):
    """vr_lo, vr_mid and vr_hi from the deck's operating point."""
    try:
        values = {}
        for line in pathlib.Path(path).read_text().split("\n"):
            if "=" in line:
                name, value = line.split("=", 1)
                values[name.strip()] = value
        levels = tuple(float(values[name].strip()) for name in ("vr_lo", "vr_mid", "vr_hi"))
    except (OSError, ValueError, KeyError) as error:
        raise MeasureError(f"{path}: no vr_lo, vr_mid and vr_hi ({error})") from error
    if not 0 < levels[0] < levels[1] < levels[2]:
        raise MeasureError(f"{path}: ladder levels out of order")
    return levels


def cpu_seconds(log):
    """The sum of ngspice's analysis times (CPU seconds) that the deck's rusage lines print."""
    try:
        text = pathlib.Path(log).read_text()
    except OSError as error:
        raise MeasureError(f"{log}: {error}") from error
    times = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    if not times:
        raise MeasureError(f"{log}: no analysis times")
    return sum(float(t) for t in times)


def main(folder):
    folder = pathlib.Path(folder)
    levels = read_levels(folder / "osc_levels.txt")
    grid = np.round(np.arange(0.3375, 0.8626, GRID_STEP), 6)
    curves = []
    for band in range(BANDS):
        time, vd, vctrl = read_ramp(folder / f"osc_ramp_{band}.txt")
        curves.append(band_curve(time, vd, vctrl, grid, ramp_start(time, vctrl) - LEAD))
    values = figures(curves, grid, levels)

    table = np.round(np.arange(V_LOW, V_HIGH + 1e-9, TABLE_STEP), 4)
    with open(folder / "osc_tuning.txt", "w") as handle:
        handle.write("band vctrl_v f_ghz\n")
        for band, c in enumerate(curves):
            for v in table:
                handle.write(f"{band} {v:.4f} {np.interp(v, grid, c):.6f}\n")
    values["osc_cpu_s"] = cpu_seconds(folder / "run.log")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (MeasureError, KeyError) as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)

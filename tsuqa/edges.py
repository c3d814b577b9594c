"""Edge timing from ngspice wrdata files."""

import numpy as np


class MeasureError(Exception):
    """A waveform file or signal that can't give the figure asked for."""


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array, with the scale under 'time'.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if len(header) < 2:
        raise MeasureError(f"{path}: no column header")
    if not rows:
        raise MeasureError(f"{path}: no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name: data[:, k] for k, name in enumerate(header)}
    columns["time"] = columns.pop(header[0])
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value differ in length or are too short")
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_edges, div_edges, period):
    """Feedback edge minus reference edge, for every reference edge.

    Each reference edge is paired with the nearest feedback edge; a pair farther
    apart than half a period means the loop is not near lock there and is kept as
    it is, so a slip shows as a large error. A positive error is a late feedback edge.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError("no reference or no feedback edges")
    if period <= 0:
        raise MeasureError("period must be positive")
    nearest = np.abs(div_edges[None, :] - ref_edges[:, None]).argmin(axis=1)
    return div_edges[nearest] - ref_edges


def lock_figures(errors, last=8):
    """Start error and the largest error over the last reference edges."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < last + 1:
        raise MeasureError(f"{errors.size} reference edges, fewer than {last + 1}")
    return abs(errors[0]), float(np.max(np.abs(errors[-last:])))

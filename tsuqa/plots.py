"""Small PNG plots for the docs: tuning curves, the lock transient and the layout."""

import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
import numpy as np  # noqa: E402

from tsuqa import edges  # noqa: E402


def read_tuning(path):
    """Rows of band, vctrl (V), frequency (GHz) from the osc bench's table."""
    try:
        with open(path) as handle:
            first = handle.readline().split()
        header = 1 if first and first[0] == "band" else 0
        table = np.loadtxt(path, ndmin=2, skiprows=header)
    except (OSError, ValueError) as error:
        raise edges.MeasureError(f"{path}: {error}") from error
    if table.shape[1] != 3 or table.shape[0] < 2:
        raise edges.MeasureError(f"{path}: expected rows of band, vctrl, f_ghz")
    return table


def tuning(run_folder, png):
    table = read_tuning(pathlib.Path(run_folder) / "osc_tuning.txt")
    fig, ax = plt.subplots(figsize=(5, 3.6), dpi=110)
    for band in np.unique(table[:, 0]):
        rows = table[table[:, 0] == band]
        ax.plot(rows[:, 1], rows[:, 2], marker=".", ms=3, lw=1, label=f"{int(band)}")
    ax.axhspan(6.24, 6.56, color="0.85", zorder=0)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f_vco (GHz)")
    ax.set_title("Oscillator tuning, 16 bands, typical (schematic, osc bench)", fontsize=9)
    ax.legend(fontsize=5, ncol=4, title="band", title_fontsize=6)
    fig.tight_layout()
    fig.savefig(png)


RUNS = {
    "lock": ("loop.txt", "lock_errors.txt", "v(xcore.vctrl)",
             "Lock from a phase error, transistor loop, typical"),
    "settling": ("settle.txt", "settle_errors.txt", "v(vctrl)",
                 "Lock from a phase error, settling run (fitted oscillator), typical"),
}


def lock(run_folder, png, run="lock"):
    """A loop bench run's lock transient: vctrl and the edge errors it saved."""
    wave_file, errors_file, column, title = RUNS[run]
    folder = pathlib.Path(run_folder)
    wave = edges.read_wrdata(folder / wave_file)
    try:
        errors = np.loadtxt(folder / errors_file, ndmin=2)
    except (OSError, ValueError) as error:
        raise edges.MeasureError(f"{folder / errors_file}: {error}") from error
    if errors.shape[1] != 2 or column not in wave:
        raise edges.MeasureError(f"{folder}: no edge errors or no {column}")
    lock_plot(wave["time"], wave[column], errors[:, 0], errors[:, 1], png, title)


def lock_plot(time, vctrl, t_ref, errors, png, title):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.4), dpi=110, sharex=True)
    step = max(1, time.size // 20000)
    top.plot(time[::step] * 1e9, vctrl[::step], lw=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(t_ref * 1e9, errors * 1e12, marker=".", lw=0.8)
    bottom.axhspan(-30, 30, color="0.85", zorder=0)
    bottom.set_ylabel("div - ref (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png)


# IHP SG13G2 drawing layers, bottom to top: (layer, datatype), name, colour, alpha
LAYERS = [
    ((31, 0), "NWell", "tab:olive", 0.15),
    ((1, 0), "Activ", "tab:green", 0.45),
    ((5, 0), "GatPoly", "tab:red", 0.6),
    ((128, 0), "PolyRes", "darkred", 0.35),
    ((8, 0), "Metal1", "tab:blue", 0.35),
    ((10, 0), "Metal2", "tab:purple", 0.3),
    ((30, 0), "Metal3", "tab:orange", 0.3),
    ((50, 0), "Metal4", "tab:cyan", 0.3),
    ((67, 0), "Metal5", "tab:pink", 0.3),
    ((36, 0), "MIM", "tab:gray", 0.5),
    ((126, 0), "TopMetal1", "goldenrod", 0.25),
]


def read_layout(gds, cell):
    """Flattened polygons of one cell by (layer, datatype), and its size in um."""
    try:
        library = gdstk.read_gds(str(gds))
    except (OSError, RuntimeError, ValueError) as error:
        raise edges.MeasureError(f"{gds}: {error}") from error
    top = {c.name: c for c in library.cells}.get(cell)
    if top is None:
        raise edges.MeasureError(f"{gds}: no cell {cell}")
    flat = top.copy(cell + "_flat").flatten()
    box = flat.bounding_box()
    if box is None:
        raise edges.MeasureError(f"{gds}: cell {cell} is empty")
    shapes = {}
    for polygon in flat.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = box
    return shapes, (x1 - x0, y1 - y0)


def layout(gds, png, cell="qdiv"):
    shapes, (width, height) = read_layout(gds, cell)
    fig, ax = plt.subplots(figsize=(6, 6 * min(max(height / width, 0.4), 1.6)), dpi=120)
    for key, name, colour, alpha in LAYERS:
        if key in shapes:
            ax.add_collection(PolyCollection(shapes[key], facecolor=colour, edgecolor="none",
                                             alpha=alpha, label=name))
    ax.autoscale_view()
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{cell} layout, {width:.1f} x {height:.1f} um", fontsize=9)
    ax.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1), frameon=False)
    fig.tight_layout()
    fig.savefig(png)
    return width, height


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("tuning", "layout", *RUNS):
        sys.exit("usage: python -m tsuqa.plots tuning|lock|settling RUN_FOLDER PNG\n"
                 "       python -m tsuqa.plots layout GDS PNG")
    if sys.argv[1] == "tuning":
        tuning(sys.argv[2], sys.argv[3])
    elif sys.argv[1] == "layout":
        layout(sys.argv[2], sys.argv[3])
    else:
        lock(sys.argv[2], sys.argv[3], sys.argv[1])

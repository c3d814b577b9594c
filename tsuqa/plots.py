"""Small PNG plots for the docs: tuning curves and the lock transient."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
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
        ax.plot(rows[:, 1], rows[:, 2], marker=".", lw=1, label=f"{int(band)}")
    ax.axhspan(6.24, 6.56, color="0.85", zorder=0)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f_vco (GHz)")
    ax.set_title("Oscillator tuning, 16 bands, typical (schematic, osc bench)", fontsize=9)
    ax.legend(fontsize=5, ncol=4, title="band", title_fontsize=6)
    fig.tight_layout()
    fig.savefig(png)


def lock(run_folder, png, title="Lock from a phase error, transistor loop, typical"):
    folder = pathlib.Path(run_folder)
    wave = edges.read_wrdata(folder / "loop.txt")
    errors = np.loadtxt(folder / "lock_errors.txt", ndmin=2)
    vctrl = wave["v(xcore.vctrl)"]
    lock_plot(wave["time"], vctrl, errors[:, 0], errors[:, 1], png, title)


def scaffold(run_folder, png):
    """The scaffold bench's lock transient (behavioural oscillator and divider)."""
    wave = edges.read_wrdata(pathlib.Path(run_folder) / "scaffold.txt")
    refb = edges.crossings(wave["time"], wave["v(refb)"], 0.6)
    refb = refb[refb > 1e-9]
    div = edges.crossings(wave["time"], wave["v(div)"], 0.6)
    errors = edges.phase_errors(refb, div, 5e-9)
    lock_plot(wave["time"], wave["v(vctrl)"], refb, errors, png,
              "Lock from 130 ps late, scaffold (behavioural oscillator), typical")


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


if __name__ == "__main__":
    kinds = {"tuning": tuning, "lock": lock, "scaffold": scaffold}
    if len(sys.argv) != 4 or sys.argv[1] not in kinds:
        sys.exit("usage: python -m tsuqa.plots tuning|lock|scaffold RUN_FOLDER PNG")
    kinds[sys.argv[1]](sys.argv[2], sys.argv[3])

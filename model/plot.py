"""Phase noise by source at the 3.2 GHz output, from a model bench run folder.

    python3 -m model.plot build/signoff/tsuqa.sim.model/spec/model/slow doc/plots/phase_noise_slow.png
"""

import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tsuqa.edges import MeasureError  # noqa: E402

LABELS = {
    "osc_devices": "oscillator devices (ISF)",
    "tail": "tail current (pushing)",
    "control": "control node (R3, varactor bias)",
    "pump_bias": "pump and bias",
    "filter_r1": "filter R1",
    "ref_edges": "refbuf, PFD and dividers",
    "out_edges": "qdiv and spine buffers",
}


def read_table(path):
    try:
        with open(path) as handle:
            header = handle.readline().lstrip("#").split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    names = header[1:1 + data.shape[1] - 1]
    if not header or header[0] != "f_hz" or len(names) != data.shape[1] - 1:
        raise MeasureError(f"{path}: header and columns do not match")
    if np.any(data[:, 1:] < 0) or np.any(data[:, 0] <= 0):
        raise MeasureError(f"{path}: a frequency or density is not positive")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def plot(folder, out):
    folder = pathlib.Path(folder)
    freq, lines = read_table(folder / "phase_noise.txt")
    try:
        corner = json.loads((folder / "params.json").read_text())["corner"]
    except (OSError, ValueError, KeyError) as error:
        raise MeasureError(f"no corner in {folder / 'params.json'}: {error}") from None
    keep = (freq >= 1e4) & (freq <= 1e8)
    fig, axis = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    total = np.zeros(keep.sum())
    for name, density in lines.items():
        total += density[keep]
        axis.semilogx(freq[keep], 10 * np.log10(density[keep] / 2 + 1e-300),
                      label=LABELS.get(name, name))
    axis.semilogx(freq[keep], 10 * np.log10(total / 2), "k", linewidth=2, label="sum")
    axis.set_xlabel("offset from 3.2 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(-180, -80)
    axis.set_title(f"phase noise by source at {corner}, model estimate from .noise and the ISF",
                   fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m model.plot RUN_FOLDER OUT.png")
    try:
        plot(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"plot failed: {error}")

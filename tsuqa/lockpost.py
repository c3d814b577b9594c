"""Lock figures of a deck that wrote refb and div with wrdata (post script)."""

import os
import pathlib
import sys

from tsuqa import edges

T_REF = 5e-9
LAST = 8


def figures(path, vdd, t_from=0.0):
    wave = edges.read_wrdata(path)
    refb = edges.crossings(wave["time"], wave["v(refb)"], vdd / 2)
    refb = refb[refb > t_from]
    div = edges.crossings(wave["time"], wave["v(div)"], vdd / 2)
    errors = edges.phase_errors(refb, div, T_REF)
    start, worst = edges.lock_figures(errors, LAST)
    return {"lock_err_ps": worst * 1e12, "start_err_ps": start * 1e12}


if __name__ == "__main__":
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(folder / sys.argv[1], float(os.environ["SIGNOFF_VDD"]))
    except (edges.MeasureError, KeyError, IndexError) as error:
        sys.exit(f"lock figures failed: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")

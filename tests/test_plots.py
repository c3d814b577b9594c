import pathlib

import numpy as np
import pytest

from tsuqa import edges, plots

CASES = pathlib.Path(__file__).parent / "cases"


def test_read_tuning_rows():
    table = plots.read_tuning(CASES / "osc_tuning_small.txt")
    assert table.shape == (4, 3)
    assert table[2, 2] == 6.85


@pytest.mark.parametrize("name", ["osc_tuning_garbled.txt", "none.txt"])
def test_read_tuning_rejects_bad_tables(name):
    with pytest.raises(edges.MeasureError):
        plots.read_tuning(CASES / name)


def test_lock_plot_of_a_settling_run(tmp_path):
    time = np.arange(0, 20e-9, 1e-11)
    np.savetxt(tmp_path / "settle.txt", np.column_stack([time, 0.6 + 0 * time]),
               header="time v(vctrl)", comments=" ")
    np.savetxt(tmp_path / "settle_errors.txt", [[2e-9, 1.3e-10], [7e-9, 9e-11]])
    plots.lock(tmp_path, tmp_path / "settle.png", "settling")
    assert (tmp_path / "settle.png").stat().st_size > 1000


@pytest.mark.parametrize("run", ["lock", "settling"])
def test_lock_plot_needs_its_waveform_and_errors(tmp_path, run):
    with pytest.raises(edges.MeasureError):
        plots.lock(tmp_path, tmp_path / "x.png", run)
    (tmp_path / plots.RUNS[run][0]).write_text("time v(other)\n0 1\n1e-9 1\n")
    (tmp_path / plots.RUNS[run][1]).write_text("1e-9 1e-10\n")
    with pytest.raises(edges.MeasureError):
        plots.lock(tmp_path, tmp_path / "x.png", run)

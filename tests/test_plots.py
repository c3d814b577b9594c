import pathlib

import numpy as np
import pytest

from tsuqa import edges, lockpost, plots

CASES = pathlib.Path(__file__).parent / "cases"


def test_read_tuning_rows():
    table = plots.read_tuning(CASES / "osc_tuning_small.txt")
    assert table.shape == (4, 3)
    assert table[2, 2] == 6.85


@pytest.mark.parametrize("name", ["osc_tuning_garbled.txt", "none.txt"])
def test_read_tuning_rejects_bad_tables(name):
    with pytest.raises(edges.MeasureError):
        plots.read_tuning(CASES / name)


def test_lockpost_figures_of_a_known_pair(tmp_path):
    time = np.arange(0, 60e-9, 2e-12)

    def square(delay):
        phase = np.mod(time - delay, 5e-9)
        return 1.2 * ((phase < 2.5e-9) & (time >= delay))

    late = np.where(np.arange(12) < 3, 150e-12, 20e-12)
    div = np.zeros(time.size)
    for k, shift in enumerate(late):
        start = 1e-9 + k * 5e-9 + shift
        div[(time >= start) & (time < start + 2.5e-9)] = 1.2
    path = tmp_path / "scaffold.txt"
    np.savetxt(path, np.column_stack([time, square(1e-9), div]),
               header="time v(refb) v(div)", comments=" ")
    values = lockpost.figures(path, 1.2)
    assert values["start_err_ps"] == pytest.approx(150, abs=2)
    assert values["lock_err_ps"] == pytest.approx(20, abs=2)


def test_scaffold_plot_needs_its_waveform(tmp_path):
    with pytest.raises(edges.MeasureError):
        plots.scaffold(tmp_path, tmp_path / "x.png")

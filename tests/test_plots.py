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


def small_layout(path):
    """A 12 x 5 um cell: Metal1 over Activ, and an instance of a 2 um square of Metal2."""
    import gdstk

    library = gdstk.Library()
    via = library.new_cell("via")
    via.add(gdstk.rectangle((0, 0), (2, 2), layer=10))
    top = library.new_cell("qdiv")
    top.add(gdstk.rectangle((0, 0), (10, 4), layer=8))
    top.add(gdstk.rectangle((1, 1), (3, 3), layer=1))
    top.add(gdstk.Reference(via, (10, 3)))
    library.write_gds(str(path))


def test_layout_plot_size_and_layers(tmp_path):
    small_layout(tmp_path / "small.gds")
    shapes, size = plots.read_layout(tmp_path / "small.gds", "qdiv")
    assert size == pytest.approx((12, 5))
    assert sorted(shapes) == [(1, 0), (8, 0), (10, 0)]
    assert plots.layout(tmp_path / "small.gds", tmp_path / "small.png") == \
        pytest.approx((12, 5))
    assert (tmp_path / "small.png").stat().st_size > 1000


def test_layout_plot_rejects_bad_input(tmp_path):
    small_layout(tmp_path / "small.gds")
    with pytest.raises(edges.MeasureError):
        plots.read_layout(tmp_path / "small.gds", "nocell")
    with pytest.raises(edges.MeasureError):
        plots.read_layout(tmp_path / "none.gds", "qdiv")
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file" * 10)
    with pytest.raises(edges.MeasureError):
        plots.read_layout(tmp_path / "garbled.gds", "qdiv")

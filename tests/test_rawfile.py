import numpy as np
import pytest

from tsuqa.edges import MeasureError
from tsuqa.rawfile import read_raw, write_raw


def test_round_trip_keeps_names_kinds_and_rows(tmp_path):
    data = np.array([[0.0, 0.1, 1e-3], [1e-12, 0.2, 2e-3], [2e-12, 0.3, 3e-3]])
    write_raw(tmp_path / "a.raw", ["time", "xcore.vcp", "vdd#branch"],
              ["time", "voltage", "current"], data)
    names, kinds, back = read_raw(tmp_path / "a.raw")
    assert names == ["time", "xcore.vcp", "vdd#branch"]
    assert kinds == ["time", "voltage", "current"]
    assert back[2, 1] == 0.3
    assert back[1, 0] == 1e-12


def test_truncated_body_is_refused(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "n1"], ["time", "voltage"], np.zeros((4, 2)))
    blob = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(blob[:-8])
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "b.raw")


def test_text_and_missing_files_are_refused(tmp_path):
    (tmp_path / "c.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "c.raw")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "none.raw")

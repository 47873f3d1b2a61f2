# --------------------------------------------------------------------------
# test_hd3_level.py   HD3 against output level
# --------------------------------------------------------------------------

import numpy as np
import pytest

import hd3_level
from conftest import write_dat
from measure import MeasureError

TONE = 5e6
TIME = np.arange(1000) * 1e-9


def tone(folder, index, amplitude, third):
    phase = 2 * np.pi * TONE * TIME
    write_dat(folder / f"hd3_{index}.dat",
              {"time": TIME,
               "vout": amplitude * np.sin(phase) + third * amplitude * np.sin(3 * phase),
               "vin": 0.1 * amplitude * np.sin(phase)})


def test_levels_in_order_with_known_hd3(tmp_path):
    # hd3_10 is written first and must still come last
    tone(tmp_path, 10, 0.30, 0.001)
    tone(tmp_path, 2, 0.05, 0.01)
    points = hd3_level.read_levels(str(tmp_path))
    assert [level for level, _ in points] == pytest.approx([100.0, 600.0], rel=1e-3)
    assert [hd3 for _, hd3 in points] == pytest.approx([-40.0, -60.0], abs=0.05)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no hd3"):
        hd3_level.read_levels(str(tmp_path))


def test_garbled_table_fails(tmp_path):
    tone(tmp_path, 0, 0.05, 0.01)
    (tmp_path / "hd3_1.dat").write_text(" time vout vin\n 1.0 nan\n")
    with pytest.raises(MeasureError):
        hd3_level.read_levels(str(tmp_path))

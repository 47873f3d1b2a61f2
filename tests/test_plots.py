# --------------------------------------------------------------------------
# test_plots.py   Law error of the datasheet plots
# --------------------------------------------------------------------------

import numpy as np
import pytest

import plots
from conftest import write_dat
from measure import MeasureError

X = np.arange(9) / 8


def test_straight_line_has_no_error():
    assert plots.law_error(X, -1.0 + 42.0 * X) == pytest.approx(np.zeros(9), abs=1e-12)


def test_one_point_lifted_by_one_db():
    # Lifting the middle point moves the fitted line up by 1/9 dB with no
    # change of slope, so the lifted point reads 8/9 dB and every other -1/9
    gain = -1.0 + 42.0 * X
    gain[4] += 1.0
    expected = np.full(9, -1.0 / 9.0)
    expected[4] = 8.0 / 9.0
    assert plots.law_error(X, gain) == pytest.approx(expected, abs=1e-12)


def test_lifted_end_point_tilts_the_line():
    # A lift at x = 1 also raises the slope by 0.5 / S_xx, with S_xx = 0.9375
    gain = 42.0 * X
    gain[8] += 1.0
    expected = -1.0 / 9.0 - (X - 0.5) * 0.5 / 0.9375
    expected[8] += 1.0
    assert plots.law_error(X, gain) == pytest.approx(expected, abs=1e-12)
    assert plots.law_error(X, gain)[8] == pytest.approx(0.6222222222, abs=1e-9)


def test_decreasing_control_fails():
    with pytest.raises(MeasureError):
        plots.law_error(X[::-1], X)


def test_garbled_law_table_fails(tmp_path):
    path = tmp_path / "law.dat"
    path.write_text(" x                 gain_db\n 0.0 -1.0\n 0.5 lots\n 1.0 41.0\n")
    with pytest.raises(MeasureError):
        plots.read_law(path)


def test_missing_run_fails(tmp_path):
    assert plots.main([str(tmp_path), "--run", "0000000", "--out", str(tmp_path)]) == 1


def test_law_table_reads_back(tmp_path):
    path = write_dat(tmp_path / "law.dat", {"x": X, "gain_db": -1.0 + 42.0 * X})
    table = plots.read_law(path)
    assert plots.law_error(table["x"], table["gain_db"]) == pytest.approx(np.zeros(9), abs=1e-7)

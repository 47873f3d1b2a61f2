# --------------------------------------------------------------------------
# test_results.py   README results table
# --------------------------------------------------------------------------

import pytest

import results
from results import ResultsError

MAX_ROW  = {"name": "idle", "max": 2.5, "unit": "mA"}
MIN_ROW  = {"name": "bw", "min": 60, "unit": "MHz"}
BAND_ROW = {"name": "offset", "min": -25, "max": 25, "unit": "mV"}


def test_worst_of_a_max_row_is_the_highest_in_both_orders():
    low, high = ("tt", 1.2, "schematic"), ("ff_hot", 2.7, "schematic")
    assert results.worst(MAX_ROW, [low, high]) == high
    assert results.worst(MAX_ROW, [high, low]) == high


def test_worst_of_a_min_row_is_the_lowest_in_both_orders():
    low, high = ("ss_hot", 58.0, "schematic"), ("tt", 90.0, "schematic")
    assert results.worst(MIN_ROW, [low, high]) == low
    assert results.worst(MIN_ROW, [high, low]) == low


def test_worst_of_a_band_row_is_nearest_either_edge():
    negative, positive = ("a", -20.0, "schematic"), ("b", 10.0, "schematic")
    assert results.worst(BAND_ROW, [negative, positive]) == negative
    assert results.worst(BAND_ROW, [positive, negative]) == negative


def test_margin_sign():
    assert results.margin(3.0, MAX_ROW) == pytest.approx(-0.5)
    assert results.margin(1.25, MAX_ROW) == pytest.approx(1.25)


def test_table_reads_values_and_marks_status(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "idle,tt,1.5,mA,schematic\n"
                    "bw,tt,90,MHz,schematic\nbw,ss_hot,58,MHz,schematic\n")
    lines = results.table({"idle": MAX_ROW, "bw": MIN_ROW, "offset": BAND_ROW},
                          results.read_values(path))
    text = "\n".join(lines)
    assert "     - 90\n     - 58\n     - MHz\n     - ss_hot\n     - schematic\n     - missed" in text
    assert "     - 1.5\n     - 1.5\n     - mA\n     - tt\n     - schematic\n     - met" in text
    assert "   * - offset\n     - -25 to 25\n     -\n     - not measured" in text


def test_missing_file_fails(tmp_path):
    with pytest.raises(ResultsError):
        results.read_values(tmp_path / "none.csv")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nidle,tt,lots,mA,schematic\n")
    with pytest.raises(ResultsError):
        results.read_values(path)


def test_readme_without_markers_fails():
    with pytest.raises(ResultsError):
        results.replace_block("no table here", ["x"])


def test_included_rows_come_first(tmp_path, monkeypatch):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "locked"\nmax = 1\n')
    (tmp_path / "config.toml").write_text('include = "limits.toml"\n'
                                          '[[spec]]\nname = "own"\nmin = 0\n')
    monkeypatch.setattr(results, "ROOT", str(tmp_path))
    assert list(results.read_rows(str(tmp_path / "config.toml"))) == ["locked", "own"]

# --------------------------------------------------------------------------
# test_law_records.py   Known answers of the model law records
# --------------------------------------------------------------------------

import math
import os

import numpy as np
import pytest

import law_records
from measure import MeasureError

X = np.arange(9) / 8


def line(offset=0.0, slope=42.0):
    return X, offset - 1.0 + slope * X


def write_law(folder, x, gain_db, trimmed_db=None):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "law.dat"), "w") as handle:
        if trimmed_db is None:
            handle.write("x gain_db vgain ratio\n")
            for value, gain in zip(x, gain_db):
                handle.write(f"{value:.6f} {gain:.6f} 1.0 1.0\n")
        else:
            handle.write("x gain_db vgain ratio trimmed_db trimmed_vgain\n")
            for value, gain, trimmed in zip(x, gain_db, trimmed_db):
                handle.write(f"{value:.6f} {gain:.6f} 1.0 1.0 {trimmed:.6f} 1.1\n")


# --------------------------------------------------------------------------
# Temperature
# --------------------------------------------------------------------------

def test_drift_from_room_in_both_orders():
    cold_x, cold = line(-0.5)
    hot_x, hot = line()
    hot = hot.copy()
    hot[-1] += 0.3
    laws = {27.0: line(), -40.0: (cold_x, cold), 85.0: (hot_x, hot)}
    rows = {temp: moved for temp, _, _, _, moved in law_records.temperature_figures(laws)}
    assert rows == pytest.approx({-40.0: 0.5, 27.0: 0.0, 85.0: 0.3})

    laws = {27.0: line(), -40.0: (hot_x, hot), 85.0: (cold_x, cold)}
    rows = {temp: moved for temp, _, _, _, moved in law_records.temperature_figures(laws)}
    assert rows == pytest.approx({-40.0: 0.3, 27.0: 0.0, 85.0: 0.5})


def test_drift_sign_follows_the_temperature():
    x, moved = law_records.drift({27.0: line(), 85.0: line(0.2)})
    assert moved[85.0] == pytest.approx(np.full(9, 0.2))


def test_drift_without_room_or_with_other_points_fails():
    with pytest.raises(MeasureError, match="reference temperature 27"):
        law_records.drift({-40.0: line(), 85.0: line()})
    with pytest.raises(MeasureError, match="other control points"):
        law_records.drift({27.0: line(), 85.0: (X[:-1], line()[1][:-1])})


# --------------------------------------------------------------------------
# Mismatch
# --------------------------------------------------------------------------

def test_spread_and_3_sigma_bounds_in_both_orders():
    for first, second in ((1.0, -1.0), (-1.0, 1.0)):
        laws = {1.0: line(first), 2.0: line(second)}
        x, mean, sigma = law_records.spread(laws)
        assert sigma == pytest.approx(np.full(9, math.sqrt(2)))
        figures = law_records.mismatch_figures(laws)
        assert figures["samples"] == 2
        assert figures["error_db"] == pytest.approx(0.0, abs=1e-9)
        assert figures["gain_low_db"] == pytest.approx(-1.0 + 3 * math.sqrt(2))
        assert figures["gain_high_db"] == pytest.approx(41.0 - 3 * math.sqrt(2))


def test_spread_needs_two_samples():
    with pytest.raises(MeasureError, match="two samples"):
        law_records.spread({1.0: line()})


# --------------------------------------------------------------------------
# Run folders and document
# --------------------------------------------------------------------------

def test_read_cases(tmp_path):
    top = tmp_path / "spec" / "model_law"
    write_law(str(top / "tt_temp_-40.0"), *line(-0.5))
    write_law(str(top / "tt_temp_27.0"), *line())
    write_law(str(top / "ss_cold_temp_85.0"), *line(0.5))
    cases = law_records.read_cases(str(tmp_path), "model_law", "temp")
    assert sorted(cases) == ["ss_cold", "tt"]
    assert sorted(cases["tt"]) == [-40.0, 27.0]
    assert cases["ss_cold"][85.0][1][0] == pytest.approx(-0.5)


def test_read_cases_fails_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(MeasureError, match="folder not found"):
        law_records.read_cases(str(tmp_path), "model_law", "temp")
    top = tmp_path / "spec" / "model_law"
    os.makedirs(top / "tt_temp_27.0")
    with pytest.raises(MeasureError, match="file not found"):
        law_records.read_cases(str(tmp_path), "model_law", "temp")
    (top / "tt_temp_27.0" / "law.dat").write_text("x gain_db\n0 1\n0.5 abc\n1 3\n")
    with pytest.raises(MeasureError, match="not a number"):
        law_records.read_cases(str(tmp_path), "model_law", "temp")
    os.makedirs(top / "tt_sample_3")
    with pytest.raises(MeasureError, match="not a temp case"):
        law_records.read_cases(str(tmp_path), "model_law", "temp")


def test_replace_block_needs_its_markers():
    text = "a\n.. law mismatch start\nold\n.. law mismatch end\nb\n"
    assert "new" in law_records.replace_block(text, "law mismatch", ["new"])
    assert "old" not in law_records.replace_block(text, "law mismatch", ["new"])
    with pytest.raises(MeasureError, match="markers"):
        law_records.replace_block(text, "law temperature", ["new"])


def test_temperature_table_needs_the_same_temperatures_at_every_corner():
    cases = {"tt": {27.0: line(), 85.0: line(0.1)},
             "ss_cold": {27.0: line(), -40.0: line(0.2)}}
    with pytest.raises(MeasureError, match="other temperatures"):
        law_records.temperature_block(cases, "0000000")
    cases["ss_cold"] = {27.0: line(), 85.0: line(-0.4)}
    text = "\n".join(law_records.temperature_block(cases, "0000000"))
    assert "0.40 dB" in text and "0.10 dB" in text


def test_trimmed_cases_and_table(tmp_path):
    top = tmp_path / "spec" / "model_law_mismatch"
    for sample, offset in ((1, 4.0), (2, -4.0)):
        x, gain_db = line(offset)
        write_law(str(top / f"tt_sample_{sample}"), x, gain_db, line(-2.0 + offset / 40)[1])
    cases = law_records.read_cases(str(tmp_path), "model_law_mismatch", "sample")
    trimmed = law_records.read_cases(str(tmp_path), "model_law_mismatch", "sample",
                                     "trimmed_db")
    assert trimmed["tt"][1.0][1][0] == pytest.approx(-2.9)
    assert trimmed["tt"][2.0][1][-1] == pytest.approx(39.0 - 0.1)

    # untrimmed 5.66 dB of sigma and 0.14 dB trimmed, 3 sigma about the mean
    text = "\n".join(law_records.mismatch_block(cases, trimmed, "0000000"))
    assert "commit 0000000" in text and "model" in text and "over 2 samples" in text
    assert "     - 5.66 dB\n     - -3.00 dB\n     - 0.14 dB" in text
    assert "   * - Gain at x = 0\n     - at most 0 dB\n     - +15.97 dB\n     - -2.58 dB" \
        in text
    assert "   * - Gain at x = 1\n     - at least 40 dB\n     - 24.03 dB\n     - 38.58 dB" \
        in text


def test_trimmed_table_in_both_orders():
    untrimmed = {"tt": {1.0: line(1.0), 2.0: line(-1.0)}}
    lows = []
    for first, second in ((-0.5, 0.5), (0.5, -0.5)):
        trimmed = {"tt": {1.0: line(first), 2.0: line(second)}}
        text = "\n".join(law_records.mismatch_block(untrimmed, trimmed, "0000000"))
        lows.append(text.split("Gain at x = 0")[1].split("\n")[3])
    assert lows == ["     - +1.12 dB"] * 2


def test_trimmed_law_missing_or_unmatched_fails(tmp_path):
    top = tmp_path / "spec" / "model_law_mismatch"
    write_law(str(top / "tt_sample_1"), *line())
    with pytest.raises(MeasureError, match="no column 'trimmed_db'"):
        law_records.read_cases(str(tmp_path), "model_law_mismatch", "sample", "trimmed_db")
    untrimmed = {"tt": {1.0: line(1.0), 2.0: line(-1.0)}}
    with pytest.raises(MeasureError, match="other samples"):
        law_records.mismatch_block(untrimmed, {"tt": {1.0: line(), 3.0: line()}}, "0000000")
    with pytest.raises(MeasureError, match="other corners"):
        law_records.mismatch_block(untrimmed, {"ss_cold": untrimmed["tt"]}, "0000000")

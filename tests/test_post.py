# --------------------------------------------------------------------------
# test_post.py   Post scripts run on generated bench data
# --------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

import post
from conftest import write_dat
from test_measure import two_pole_margin


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def figures(capsys, *argv):
    code = post.main(list(argv))
    output = capsys.readouterr()
    assert code == 0, output.err
    values = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def fails(capsys, *argv):
    code = post.main(list(argv))
    output = capsys.readouterr()
    assert code != 0
    assert output.out == ""
    return output.err


def one_pole_sweep(pole_hz, gain_db=20.0):
    frequency = np.logspace(5, math.log10(2e9), 200)
    return {"frequency": frequency,
            "mag_db": gain_db - 10 * np.log10(1 + (frequency / pole_hz) ** 2)}


def loop_sweep(second_hz, sign=1.0):
    frequency = np.logspace(2, 10, 401)
    response = sign * 1000.0 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / second_hz))
    return {"frequency": frequency,
            "mag_db": 20 * np.log10(np.abs(response)),
            "phase_deg": np.degrees(np.unwrap(np.angle(response)))}


# --------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------

def test_law(run_dir, capsys):
    x = np.arange(9) / 8
    write_dat(run_dir / "law.dat", {"x": x, "gain_db": -0.5 + 41.0 * x + 0.2 * np.sin(7 * x)})
    values = figures(capsys, "law")
    assert set(values) == {"error_db", "gain_low_db", "gain_high_db", "slope_db",
                           "gain_0_db", "gain_half_db", "gain_1_db"}
    assert values["gain_low_db"] == pytest.approx(-0.5, abs=1e-5)
    assert values["gain_1_db"] == pytest.approx(40.5 + 0.2 * math.sin(7), abs=1e-5)
    assert 0 < values["error_db"] < 0.4


def test_drift(run_dir, capsys):
    x = np.arange(9) / 8
    room = 40 * x
    write_dat(run_dir / "drift.dat", {"x": x, "gain_cold_db": room - 0.3,
                                      "gain_room_db": room, "gain_hot_db": room + 0.45 * x})
    assert figures(capsys, "drift") == {"max_db": pytest.approx(0.45, abs=1e-6)}


TRIM_DRIFT_COLUMNS = ["cold_low_db", "cold_high_db", "hot_low_db", "hot_high_db"]


@pytest.mark.parametrize("worst", TRIM_DRIFT_COLUMNS)
@pytest.mark.parametrize("sign", [1, -1])
def test_trim_drift_picks_worst(run_dir, capsys, worst, sign):
    x = np.arange(9) / 8
    room = 44 * x - 3
    columns = {"x": x, "gain_db": room}
    for index, name in enumerate(TRIM_DRIFT_COLUMNS):
        columns[name] = room + (0.2 + 0.1 * index) * (1 - x)
    columns[worst] = room + sign * 1.3 * x
    write_dat(run_dir / "drift.dat", columns)
    values = figures(capsys, "trim_drift")
    assert values["max_db"] == pytest.approx(1.3, abs=1e-6)
    side = "low_supply_db" if "low" in worst else "high_supply_db"
    assert values[side] == pytest.approx(1.3, abs=1e-6)


def bowed_law(x, bow_db, low_db, high_db):
    """A law whose bow is orthogonal to every line, so its best-fit error is
    known: 0.1458 of bow_db at both ends."""
    centred = (x - 0.5) ** 2
    return low_db + (high_db - low_db) * x + bow_db * (centred - centred.mean())


@pytest.mark.parametrize("worst", TRIM_DRIFT_COLUMNS)
def test_trim_drift_extremes(run_dir, capsys, worst):
    x = np.arange(9) / 8
    columns = {"x": x, "gain_db": bowed_law(x, 0.0, -1.0, 41.0)}
    for name in TRIM_DRIFT_COLUMNS:
        columns[name] = bowed_law(x, 2.0, -1.5, 41.5)
    columns[worst] = bowed_law(x, 8.0, -0.2, 40.3)
    write_dat(run_dir / "drift.dat", columns)
    values = figures(capsys, "trim_drift")

    # 8 (0.25 - 60/576) at the ends, against 0.29 dB elsewhere
    assert values["extreme_error_db"] == pytest.approx(8 * (0.25 - 60 / 576), abs=1e-4)
    low_end = -0.2 + 8 * (0.25 - 60 / 576)
    assert values["extreme_low_db"] == pytest.approx(low_end, abs=1e-4)
    assert values["extreme_high_db"] == pytest.approx(40.3 + 8 * (0.25 - 60 / 576), abs=1e-4)


def test_trim_drift_extremes_pick_each_worst(run_dir, capsys):
    x = np.arange(9) / 8
    columns = {"x": x, "gain_db": 40 * x}
    columns["cold_low_db"] = 40 * x + 0.7
    columns["cold_high_db"] = 40 * x - 0.9
    columns["hot_low_db"] = 40 * x
    columns["hot_high_db"] = 40 * x
    write_dat(run_dir / "drift.dat", columns)
    values = figures(capsys, "trim_drift")
    assert values["extreme_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert values["extreme_low_db"] == pytest.approx(0.7, abs=1e-9)
    assert values["extreme_high_db"] == pytest.approx(39.1, abs=1e-9)

    columns["cold_low_db"], columns["cold_high_db"] = columns["cold_high_db"], columns["cold_low_db"]
    write_dat(run_dir / "drift.dat", columns)
    swapped = figures(capsys, "trim_drift")
    assert swapped["extreme_low_db"] == pytest.approx(0.7, abs=1e-9)
    assert swapped["extreme_high_db"] == pytest.approx(39.1, abs=1e-9)


def test_trim_drift_garbled(run_dir, capsys):
    x = np.arange(9) / 8
    columns = {"x": x, "gain_db": 40 * x}
    for name in TRIM_DRIFT_COLUMNS:
        columns[name] = 40 * x
    write_dat(run_dir / "drift.dat", columns)
    text = (run_dir / "drift.dat").read_text().splitlines()
    text[4] = text[4].replace(text[4].split()[3], "nan?", 1)
    (run_dir / "drift.dat").write_text("\n".join(text) + "\n")
    fails(capsys, "trim_drift")


def test_trim_drift_needs_every_corner(run_dir, capsys):
    x = np.arange(9) / 8
    columns = {"x": x, "gain_db": 44 * x}
    for name in TRIM_DRIFT_COLUMNS[:3]:
        columns[name] = 44 * x
    write_dat(run_dir / "drift.dat", columns)
    assert "hot_high_db" in fails(capsys, "trim_drift")


@pytest.mark.parametrize("slowest", [0, 4, 8])
def test_bandwidth_picks_lowest(run_dir, capsys, slowest):
    for index in range(9):
        pole = 60e6 if index == slowest else 90e6 + 5e6 * index
        write_dat(run_dir / f"bw_{index}.dat", one_pole_sweep(pole, 5.0 * index))
    values = figures(capsys, "bandwidth")
    assert values["min_mhz"] == pytest.approx(60.0, rel=1e-2)
    assert values[f"bw_{slowest}_mhz"] == values["min_mhz"]
    assert len(values) == 10


def test_bandwidth_needs_every_file(run_dir, capsys):
    for index in range(8):
        write_dat(run_dir / f"bw_{index}.dat", one_pole_sweep(80e6))
    assert "bw_8.dat" in fails(capsys, "bandwidth")


def test_bandwidth_without_crossing(run_dir, capsys):
    for index in range(9):
        write_dat(run_dir / f"bw_{index}.dat", one_pole_sweep(80e6 if index else 5e9))
    assert "bw_0.dat" in fails(capsys, "bandwidth")


def test_highpass(run_dir, capsys):
    frequency = np.logspace(3, math.log10(50e6), 150)
    mag_db = 10 * np.log10(frequency ** 2 / (frequency ** 2 + 30e3 ** 2))
    write_dat(run_dir / "highpass.dat", {"frequency": frequency, "mag_db": mag_db})
    assert figures(capsys, "highpass")["corner_khz"] == pytest.approx(30.0, rel=1e-2)


@pytest.mark.parametrize("bench", ["hd3", "powerup"])
def test_tone_benches(run_dir, capsys, bench):
    time = np.arange(1001) * 2e-9 + 3e-6
    phase = 2 * math.pi * 5e6 * time
    vout = 0.25 * np.sin(phase) + 0.0025 * np.sin(3 * phase)
    write_dat(run_dir / f"{bench}.dat", {"time": time, "vout": vout, "vin": 0.0025 * np.sin(phase)})
    values = figures(capsys, bench)
    assert values["gain_db"] == pytest.approx(40.0, abs=1e-4)
    if bench == "hd3":
        assert values["hd3_dbc"] == pytest.approx(-40.0, abs=1e-4)
        assert values["vout_mvppd"] == pytest.approx(500.0, rel=1e-5)
    else:
        assert set(values) == {"gain_db"}


def tone_record(gain_db):
    time = np.arange(1001) * 2e-9 + 79e-6
    phase = 2 * math.pi * 5e6 * time
    vin = 0.015 * np.sin(phase)
    vout = 10 ** (gain_db / 20) * vin + 1e-6 * np.sin(3 * phase)
    return {"time": time, "vout": vout, "vin": vin}


@pytest.mark.parametrize("tone_db, steady_db", [(19.5, 20.0), (20.0, 19.5)])
def test_trim_settle_either_side(run_dir, capsys, tone_db, steady_db):
    write_dat(run_dir / "trim_settle.dat", tone_record(tone_db))
    write_dat(run_dir / "trim_settle_ac.dat", {"frequency": [5e6], "steady_db": [steady_db]})
    values = figures(capsys, "trim_settle")
    assert values["settle_db"] == pytest.approx(0.5, abs=1e-4)
    assert values["gain_db"] == pytest.approx(tone_db, abs=1e-4)
    assert values["steady_db"] == pytest.approx(steady_db, abs=1e-9)


def test_trim_settle_needs_the_tone_frequency(run_dir, capsys):
    write_dat(run_dir / "trim_settle.dat", tone_record(20.0))
    write_dat(run_dir / "trim_settle_ac.dat", {"frequency": [1e6], "steady_db": [20.0]})
    assert "not 5e+06 Hz" in fails(capsys, "trim_settle")


def test_trim_settle_needs_the_settled_gain(run_dir, capsys):
    write_dat(run_dir / "trim_settle.dat", tone_record(20.0))
    assert "file not found" in fails(capsys, "trim_settle")


@pytest.mark.parametrize("order", [("poor", "good"), ("good", "poor")])
def test_loop_worst_in_either_order(run_dir, capsys, order):
    write_dat(run_dir / "good.dat", loop_sweep(100e6))
    write_dat(run_dir / "poor.dat", loop_sweep(10e6))
    values = figures(capsys, "loop", *(name + ".dat" for name in order))
    exact_margin, exact_crossover = two_pole_margin(1000.0, 1e4, 10e6)
    assert values["phase_margin_deg"] == pytest.approx(exact_margin, abs=0.3)
    assert values["crossover_mhz"] == pytest.approx(exact_crossover / 1e6, rel=5e-3)


def test_loop_positive_feedback_gives_negative_margin(run_dir, capsys):
    write_dat(run_dir / "good.dat", loop_sweep(100e6))
    write_dat(run_dir / "flipped.dat", loop_sweep(100e6, sign=-1.0))
    assert figures(capsys, "loop", "good.dat", "flipped.dat")["phase_margin_deg"] < 0


def test_loop_without_files(run_dir, capsys):
    fails(capsys, "loop")


def test_span(run_dir, capsys):
    x = np.arange(21) / 16
    write_dat(run_dir / "span.dat", {"x": x, "gain_db": np.minimum(40 * x, 44.0)})
    assert figures(capsys, "span")["linear_db"] == pytest.approx(44.0, abs=1e-5)


def test_startup(run_dir, capsys):
    time = np.linspace(0, 20e-6, 2001)
    after = np.clip(time - 5e-6, 0, None)
    write_dat(run_dir / "startup.dat", {"time": time,
                                        "i(vbias)": 50e-6 * (1 - np.exp(-after / 1e-6)),
                                        "i(vcore)": -2e-3 * (1 - np.exp(-after / 2e-6))})
    (run_dir / "run.log").write_text("Circuit: startup\nramp_end_us = 5\n")

    # the slow current is still 0.06 % short of its end value at the last
    # sample, which is the value the 1 % band is drawn around
    left = math.exp(-15 / 2)
    exact = -2 * math.log(0.01 * (1 - left) + left)
    assert figures(capsys, "startup")["time_us"] == pytest.approx(exact, rel=1e-3)


def test_startup_needs_ramp_end(run_dir, capsys):
    time = np.linspace(0, 20e-6, 201)
    write_dat(run_dir / "startup.dat", {"time": time, "i(vbias)": 1e-6 * np.ones_like(time)})
    (run_dir / "run.log").write_text("Circuit: startup\n")
    assert "ramp_end_us" in fails(capsys, "startup")


def test_missing_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert "SIGNOFF_DIR" in fails(capsys, "law")


def test_missing_file(run_dir, capsys):
    assert "not found" in fails(capsys, "highpass")


def test_missing_column(run_dir, capsys):
    frequency = np.logspace(2, 10, 41)
    write_dat(run_dir / "loop.dat", {"frequency": frequency, "mag_db": 60 - 20 * np.log10(frequency)})
    assert "phase_deg" in fails(capsys, "loop", "loop.dat")


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def run_script(project_root, folder, *argv):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "tools/post.py", *argv], cwd=project_root,
                          env=environment, capture_output=True, text=True)


def test_script_end_to_end(tmp_path, project_root):
    write_dat(tmp_path / "highpass.dat", {"frequency": [1e3, 1e4, 1e5, 5e6],
                                          "mag_db": [-20.0, -2.0, -0.1, 0.0]})
    result = run_script(project_root, tmp_path, "highpass")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "corner_khz"
    assert 1.0 < float(value) < 10.0

    with open(tmp_path / "highpass.dat", "a") as handle:
        handle.write(" 6.00000000e+06  garbage \n")
    result = run_script(project_root, tmp_path, "highpass")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not a number" in result.stderr

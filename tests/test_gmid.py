# --------------------------------------------------------------------------
# test_gmid.py   gm/ID tables from a real ngspice sweep
# --------------------------------------------------------------------------

import numpy as np
import pytest

import gmid
from conftest import write_dat
from measure import MeasureError

DEVICE = "sky130_fd_pr__nfet_01v8"


def test_nfet_tables_at_tt(tmp_path, capsys):
    assert gmid.main(["--device", DEVICE, "--corner", "tt", "--jobs", "1",
                      "--out", str(tmp_path)]) == 0

    for length in gmid.DEVICES[DEVICE]:
        table = gmid.read_csv(tmp_path / gmid.table_name(DEVICE, length, "tt"))
        for drain in gmid.DRAIN_V:
            rows = np.isclose(table["vds"], drain)
            assert rows.sum() > 300
            assert np.all(np.diff(table["vgs"][rows]) > 0)
            assert np.all(np.diff(table["gm_id"][rows]) < 0)

        # at V_DS = 0.3 V the top of the sweep is in triode, below 1 /V
        saturated = np.isclose(table["vds"], 0.9)
        assert np.all((table["gm_id"][saturated] > 1) & (table["gm_id"][saturated] < 35))
        assert np.all(table["id_w"] * gmid.WIDTH == pytest.approx(table["id_a"]))

    table = gmid.read_csv(tmp_path / gmid.table_name(DEVICE, 0.5, "tt"))
    densities = [gmid.density_at(table, target, 0.9) for target in (10, 15, 20)]
    assert densities[0] > densities[1] > densities[2] > 0


def test_failed_run_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gmid, "LIBRARY", str(tmp_path / "nokit" / "sky130.lib.spice"))
    assert gmid.main(["--device", DEVICE, "--corner", "tt", "--out", str(tmp_path)]) == 1
    assert DEVICE in capsys.readouterr().err


def test_empty_table_is_refused(tmp_path):
    names = {"v-sweep": np.linspace(0.0, 1.8, 12)}
    for length_index in range(3):
        for drain_index in range(2):
            for parameter in gmid.PARAMETERS:
                names[gmid.vector(parameter, length_index, drain_index)] = np.zeros(12)
    path = write_dat(tmp_path / "sweep.dat", names)
    with pytest.raises(MeasureError, match="empty table"):
        gmid.device_tables(path, (0.15, 0.5, 1.0))


# --------------------------------------------------------------------------
# Table look-ups
# --------------------------------------------------------------------------

def synthetic_table():
    """gm/ID falls by 2 /V for every e-fold of id_w, at both drain voltages,
    so log-linear interpolation is exact."""
    ratio = np.linspace(30.0, 2.0, 57)
    density = 1e-9 * np.exp((30.0 - ratio) / 2.0)
    rows = len(ratio)
    return {"vds": np.repeat(gmid.DRAIN_V, rows),
            "vgs": np.tile(np.linspace(0.0, 1.8, rows), 2),
            "id_a": np.tile(density * gmid.WIDTH, 2),
            "gm_id": np.tile(ratio, 2),
            "id_w": np.tile(density, 2),
            "ft_hz": np.ones(2 * rows),
            "gds_s": np.ones(2 * rows)}


def test_gm_id_at_known_answer():
    table = synthetic_table()
    density = 1e-9 * np.exp(7.5)
    assert gmid.gm_id_at(table, density, 0.9) == pytest.approx(15.0, abs=1e-9)
    assert gmid.gm_id_at(table, 2 * density, 0.9) == pytest.approx(15.0 - 2 * np.log(2), abs=1e-9)
    assert gmid.density_at(table, gmid.gm_id_at(table, density, 0.3), 0.3) \
        == pytest.approx(density, rel=1e-9)


def test_gm_id_at_refuses_bad_input():
    table = synthetic_table()
    with pytest.raises(MeasureError, match="outside the table"):
        gmid.gm_id_at(table, 1.0, 0.9)
    with pytest.raises(MeasureError, match="outside the table"):
        gmid.gm_id_at(table, 0.0, 0.9)
    with pytest.raises(MeasureError, match="no rows"):
        gmid.gm_id_at(table, 1e-6, 0.6)


def test_nearest_drain_and_length():
    assert gmid.nearest_drain(-0.1) == 0.3
    assert gmid.nearest_drain(0.8) == 0.9
    assert gmid.nearest_length("sky130_fd_pr__pfet_01v8_lvt", 16) == 16.0
    with pytest.raises(MeasureError, match="no table"):
        gmid.nearest_length("sky130_fd_pr__pfet_01v8_lvt", 3.0)
    with pytest.raises(MeasureError, match="no table"):
        gmid.nearest_length("sky130_fd_pr__nfet_05v0", 1.0)


def test_pfet_lvt_tables_at_tt(tmp_path):
    device = "sky130_fd_pr__pfet_01v8_lvt"
    assert gmid.main(["--device", device, "--corner", "tt", "--jobs", "1",
                      "--out", str(tmp_path)]) == 0

    # about 0.85 uA/um at gm/ID = 10 and L = 1, falling with length
    short = gmid.read_csv(tmp_path / gmid.table_name(device, 1.0, "tt"))
    long = gmid.read_csv(tmp_path / gmid.table_name(device, 16.0, "tt"))
    assert 5e-7 < gmid.density_at(short, 10, 0.9) < 1.5e-6
    assert gmid.density_at(long, 10, 0.9) < gmid.density_at(short, 10, 0.9) / 8
    saturated = np.isclose(short["vds"], 0.9)
    assert np.all((short["gm_id"][saturated] > 1) & (short["gm_id"][saturated] < 35))

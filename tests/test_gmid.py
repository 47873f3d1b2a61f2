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

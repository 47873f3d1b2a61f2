# --------------------------------------------------------------------------
# test_device_op.py   Device list, deck and results of the operating point
# --------------------------------------------------------------------------

import math

import pytest

import device_op
from conftest import write_dat
from device_op import OperatingPointError

NETLIST = """* two levels
.subckt leaf a b vss
* input pair
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
xm2 a b vss vss sky130_fd_pr__pfet_01v8_lvt w=4
+ l=1 nf=2
xr1 a b vss sky130_fd_pr__res_high_po w=1.41 l=14
.ends leaf
.subckt top a b vss
xl1 a b vss leaf
xl2 b a vss leaf
xq  vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends top
xdut a b 0 top
"""


def parsed(tmp_path, text=NETLIST):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return device_op.subcircuits(device_op.logical_lines(str(path)))


def test_devices_walk_the_hierarchy(tmp_path):
    listed = device_op.devices(parsed(tmp_path))
    assert listed == [
        ("xdut.xl1.xm1", "sky130_fd_pr__nfet_01v8", 10.0, 0.15, 1),
        ("xdut.xl1.xm2", "sky130_fd_pr__pfet_01v8_lvt", 4.0, 1.0, 2),
        ("xdut.xl2.xm1", "sky130_fd_pr__nfet_01v8", 10.0, 0.15, 1),
        ("xdut.xl2.xm2", "sky130_fd_pr__pfet_01v8_lvt", 4.0, 1.0, 2),
    ]
    assert device_op.reference("xdut.xl1.xm1", "sky130_fd_pr__nfet_01v8", "gm") \
        == "@m.xdut.xl1.xm1.msky130_fd_pr__nfet_01v8[gm]"


def test_missing_top_or_size_fails(tmp_path):
    with pytest.raises(OperatingPointError, match="no single top"):
        device_op.devices(parsed(tmp_path, NETLIST.replace("xdut a b 0 top", "")))
    with pytest.raises(OperatingPointError, match="no w or l"):
        device_op.devices(parsed(tmp_path, NETLIST.replace("w=10 l=0.15", "w=10")))
    with pytest.raises(OperatingPointError, match="file not found"):
        device_op.logical_lines(str(tmp_path / "none.spice"))


def write_points(folder, values, devices=2):
    for label, _ in device_op.POINTS:
        columns = {"index": [float(k) for k in range(devices)]}
        for parameter in device_op.PARAMETERS:
            columns[f"{parameter}_{label}"] = [values[k][parameter] for k in range(devices)]
        write_dat(folder / device_op.data_name(label), columns)


NMOS = {"id": 80e-6, "gm": 1.04e-3, "gds": 2e-5, "vgs": 0.85, "vds": 0.09,
        "vdsat": 0.1, "vth": 0.79, "vbs": -0.2}
PMOS = {"id": -4.6e-6, "gm": 4e-5, "gds": 1e-7, "vgs": -0.65, "vds": -0.65,
        "vdsat": -0.2, "vth": -0.44, "vbs": 0.1}
LISTED = [("xdut.xm1", "sky130_fd_pr__nfet_01v8", 10.0, 0.15, 1),
          ("xdut.xm14", "sky130_fd_pr__pfet_01v8_lvt", 4.0, 1.0, 1)]


def test_rows_known_answer(tmp_path):
    write_points(tmp_path, [NMOS, PMOS])
    found = device_op.rows(str(tmp_path), LISTED, "tt")
    assert len(found) == 2 * len(device_op.POINTS)

    nmos, pmos = found[0], found[1]
    assert nmos["gm_id"] == pytest.approx(13.0)
    assert nmos["id_w"] == pytest.approx(8e-6)
    assert nmos["margin"] == pytest.approx(-0.01)
    assert nmos["vsb"] == pytest.approx(0.2)
    assert device_op.region(nmos) == "triode"

    assert pmos["id"] == pytest.approx(4.6e-6)
    assert pmos["gm_id"] == pytest.approx(4e-5 / 4.6e-6)
    assert pmos["margin"] == pytest.approx(0.45)
    assert pmos["vsb"] == pytest.approx(0.1)
    assert pmos["gm_gds"] == pytest.approx(400.0)
    assert device_op.region(pmos) == "strong"


def test_results_round_trip_and_garbled_input(tmp_path):
    write_points(tmp_path, [NMOS, PMOS])
    found = device_op.rows(str(tmp_path), LISTED, "ss_cold")
    path = tmp_path / device_op.RESULTS
    device_op.write_results(str(path), found)
    again = device_op.read_results(str(path))
    assert [row["device"] for row in again] == [row["device"] for row in found]
    assert again[1]["gm_id"] == pytest.approx(found[1]["gm_id"], rel=1e-5)
    assert not math.isinf(again[0]["gm_gds"])

    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:2] + [text[2].replace("xdut.xm14,", "xdut.xm14,x")[:40]]))
    with pytest.raises(OperatingPointError):
        device_op.read_results(str(path))
    path.write_text("corner,device\n")
    with pytest.raises(OperatingPointError, match="not a device_op table"):
        device_op.read_results(str(path))


def test_row_count_must_match_devices(tmp_path):
    write_points(tmp_path, [NMOS, PMOS])
    with pytest.raises(OperatingPointError, match="rows"):
        device_op.rows(str(tmp_path), LISTED[:1], "tt")
    (tmp_path / device_op.data_name("x1")).unlink()
    with pytest.raises(Exception, match="file not found"):
        device_op.rows(str(tmp_path), LISTED, "tt")


def test_bench_without_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert device_op.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err

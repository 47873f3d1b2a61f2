# --------------------------------------------------------------------------
# test_trim_dnl.py   Trim step bench on generated DAC and chain data
# --------------------------------------------------------------------------

import numpy as np
import pytest

import trim_dnl
from conftest import write_dat
from measure import MeasureError


def ideal(code, low, high, bump=None):
    """Differential current of a DAC with units low and high either side of
    code 512, its segment level m raised by lsb LSB when bump = (m, lsb)."""
    code = np.asarray(code, dtype=float)
    current = np.where(code <= 512, low * (code - 512), high * (code - 512))
    if bump:
        segment, lsb = bump
        unit = high if segment >= 16 else low
        current = current + np.where(np.floor(code / 32) == segment, lsb * unit, 0.0)
    return current


def write_run(folder, in_bump=None, out_bump=None, chain=None, codes=None):
    codes = trim_dnl.dac_codes() if codes is None else codes
    write_dat(folder / "trim_dnl_dac.dat",
              {"code_read": codes,
               "in_read": ideal(codes, 6e-9, 6e-9, in_bump),
               "out_read": ideal(codes, 12e-9, 24e-9, out_bump)})
    write_dat(folder / "trim_dnl_gain.dat", chain or window())


def window(code_in=(480.0, 512.0, 544.0), in_read=(36.8, 40.0, 43.84),
           code_out=(480.0, 512.0, 544.0), out_read=(-4.6, -3.6, -1.84),
           in_vctrl=(1.0, 1.0, 1.0), out_vctrl=(0.0, 0.0, 0.0)):
    return {"code_in": code_in, "in_read": in_read, "in_vctrl": in_vctrl,
            "code_out": code_out, "out_read": out_read, "out_vctrl": out_vctrl}


def values(folder):
    return dict(trim_dnl.figures(str(folder)))


def test_known_steps(tmp_path):
    write_run(tmp_path)
    found = values(tmp_path)
    assert found["in_db_per_code_low"] == pytest.approx(0.1, rel=1e-9)
    assert found["in_db_per_code_high"] == pytest.approx(0.12, rel=1e-9)
    assert found["out_db_per_code_low"] == pytest.approx(1 / 32, rel=1e-9)
    assert found["out_db_per_code_high"] == pytest.approx(0.055, rel=1e-9)
    assert found["in_step_lsb"] == pytest.approx(1.0, rel=1e-6)
    assert found["in_least_lsb"] == pytest.approx(1.0, rel=1e-6)
    assert found["in_step_db"] == pytest.approx(0.12, rel=1e-6)
    assert found["out_step_db"] == pytest.approx(0.055, rel=1e-6)
    assert found["step_db"] == pytest.approx(0.12, rel=1e-6)
    assert found["in_check_lsb"] < 1e-6


def test_segment_error_in_the_upper_half(tmp_path):
    write_run(tmp_path, in_bump=(20, 0.5))
    found = values(tmp_path)
    assert found["in_step_lsb"] == pytest.approx(1.5, rel=1e-6)
    assert found["in_least_lsb"] == pytest.approx(0.5, rel=1e-6)
    assert found["in_worst_code"] == 639
    assert found["in_step_db"] == pytest.approx(1.5 * 0.12, rel=1e-6)


def test_falling_step_counts_by_its_size(tmp_path):
    write_run(tmp_path, out_bump=(5, 3.0))
    found = values(tmp_path)
    assert found["out_least_lsb"] == pytest.approx(-2.0, rel=1e-3)
    assert found["out_step_lsb"] == pytest.approx(4.0, rel=1e-3)
    assert found["out_step_db"] == pytest.approx(4.0 / 32, rel=1e-3)


@pytest.mark.parametrize("worse", ["in", "out"])
def test_worse_trim_in_either_order(tmp_path, worse):
    bumps = {"in": (20, 2.0), "out": (20, 4.0)}
    write_run(tmp_path, **{f"{worse}_bump": bumps[worse]})
    found = values(tmp_path)
    expected = {"in": 3.0 * 0.12, "out": 5.0 * 0.055}[worse]
    assert found[f"{worse}_step_db"] == pytest.approx(expected, rel=1e-6)
    assert found["step_db"] == pytest.approx(expected, rel=1e-6)


def test_lifted_window_takes_the_larger_slope(tmp_path):
    write_run(tmp_path, chain=window(code_in=(384.0, 416.0, 448.0),
                                     in_read=(45.9, 49.9, 50.3)))
    found = values(tmp_path)
    assert found["in_window_code"] == 416
    assert found["in_db_per_code_low"] == pytest.approx(0.125, rel=1e-6)
    assert found["in_db_per_code_high"] == pytest.approx(0.125, rel=1e-6)
    assert found["in_step_db"] == pytest.approx(0.125, rel=1e-6)
    assert found["out_window_code"] == 512


@pytest.mark.parametrize("codes", [(400.0, 432.0, 464.0), (544.0, 576.0, 608.0),
                                   (0.0, 32.0, 64.0)])
def test_window_off_its_lifts_fails(tmp_path, codes):
    write_run(tmp_path, chain=window(code_in=codes))
    with pytest.raises(MeasureError, match="lift of the centre"):
        trim_dnl.figures(str(tmp_path))


@pytest.mark.parametrize("control", [{"in_vctrl": (1.0, 0.5, 1.0)},
                                     {"out_vctrl": (0.5, 0.5, 0.5)}])
def test_reading_at_the_wrong_control_fails(tmp_path, control):
    write_run(tmp_path, chain=window(**control))
    with pytest.raises(MeasureError, match="not"):
        trim_dnl.figures(str(tmp_path))


def test_clamped_reading_fails(tmp_path):
    write_run(tmp_path, chain=window(code_in=(96.0, 128.0, 160.0),
                                     in_read=(50.2, 51.0, 51.3)))
    with pytest.raises(trim_dnl.DnlError, match="clamp"):
        trim_dnl.figures(str(tmp_path))


def test_falling_chain_gain_fails(tmp_path):
    write_run(tmp_path, chain=window(in_read=(43.84, 40.0, 36.8)))
    with pytest.raises(MeasureError, match="does not raise"):
        trim_dnl.figures(str(tmp_path))


def test_falling_dac_fails(tmp_path):
    codes = np.array(trim_dnl.dac_codes(), dtype=float)
    write_run(tmp_path)
    write_dat(tmp_path / "trim_dnl_dac.dat",
              {"code_read": codes, "in_read": -ideal(codes, 6e-9, 6e-9),
               "out_read": ideal(codes, 12e-9, 24e-9)})
    with pytest.raises(MeasureError, match="does not rise"):
        trim_dnl.figures(str(tmp_path))


def test_check_code_off_its_sum_fails(tmp_path):
    codes = np.array(trim_dnl.dac_codes(), dtype=float)
    write_run(tmp_path)
    current = ideal(codes, 6e-9, 6e-9)
    current[list(codes).index(341)] += 0.2 * 6e-9
    write_dat(tmp_path / "trim_dnl_dac.dat",
              {"code_read": codes, "in_read": current,
               "out_read": ideal(codes, 12e-9, 24e-9)})
    with pytest.raises(trim_dnl.DnlError, match="not the sum"):
        trim_dnl.figures(str(tmp_path))


def test_garbled_inputs_fail(tmp_path):
    write_run(tmp_path, codes=trim_dnl.dac_codes()[:-1])
    with pytest.raises(MeasureError, match="rows"):
        trim_dnl.figures(str(tmp_path))

    codes = [342 if code == 341 else code for code in trim_dnl.dac_codes()]
    write_run(tmp_path, codes=codes)
    with pytest.raises(MeasureError, match="not those of the deck"):
        trim_dnl.figures(str(tmp_path))

    write_run(tmp_path, chain=window(code_out=(480.0, 512.0, 560.0)))
    with pytest.raises(MeasureError, match="not evenly placed"):
        trim_dnl.figures(str(tmp_path))

    write_run(tmp_path)
    text = (tmp_path / "trim_dnl_gain.dat").read_text().replace("4.00000000e+01", "nan-ish")
    (tmp_path / "trim_dnl_gain.dat").write_text(text)
    with pytest.raises(MeasureError):
        trim_dnl.figures(str(tmp_path))

    write_run(tmp_path)
    (tmp_path / "trim_dnl_dac.dat").unlink()
    with pytest.raises(MeasureError, match="file not found"):
        trim_dnl.figures(str(tmp_path))


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setattr(trim_dnl.subprocess, "call", lambda *args, **kwargs: 1)
    assert trim_dnl.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "ngspice failed" in output.err


def test_missing_netlist_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert trim_dnl.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "file not found" in output.err

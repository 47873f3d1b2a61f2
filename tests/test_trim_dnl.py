# --------------------------------------------------------------------------
# test_trim_dnl.py   Trim step bench on generated DAC and chain data
# --------------------------------------------------------------------------

import os
import re

import numpy as np
import pytest

import trim_dnl
from conftest import ROOT, write_dat
from measure import MeasureError

UNITS = {"in": (14e-9, 6e-9, 256), "out": (24e-9, 48e-9, 512)}


def ideal(code, trim, bump=None):
    """Differential current of a DAC with one unit below its split and
    another from there up, its segment m raised by lsb LSB of its part when
    bump = (m, lsb)."""
    low, high, split = UNITS[trim]
    code = np.asarray(code, dtype=float)
    current = low * np.minimum(code, split) + high * np.maximum(code - split, 0) - 5e-6
    if bump:
        segment, lsb = bump
        unit = high if 128 * segment >= split else low
        current = current + np.where(np.floor(code / 128) == segment, lsb * unit, 0.0)
    return current


def write_run(folder, in_bump=None, out_bump=None, chain=None, codes=None):
    codes = trim_dnl.dac_codes() if codes is None else codes
    write_dat(folder / "trim_dnl_dac.dat",
              {"code_read": codes,
               "in_read": ideal(codes, "in", in_bump),
               "out_read": ideal(codes, "out", out_bump)})
    write_dat(folder / "trim_dnl_gain.dat", chain or window())


def window(code_in=(480.0, 512.0, 544.0), in_read=(36.8, 40.0, 43.84),
           code_out=(480.0, 512.0, 544.0), out_read=(-4.6, -3.6, -1.84),
           code_coarse=(160.0, 192.0, 224.0), coarse_read=(30.0, 33.2, 36.56),
           in_vctrl=(1.0, 1.0, 1.0), out_vctrl=(0.0, 0.0, 0.0),
           coarse_vctrl=(1.0, 1.0, 1.0)):
    return {"code_in": code_in, "in_read": in_read, "in_vctrl": in_vctrl,
            "code_out": code_out, "out_read": out_read, "out_vctrl": out_vctrl,
            "code_coarse": code_coarse, "coarse_read": coarse_read,
            "coarse_vctrl": coarse_vctrl}


def values(folder):
    return dict(trim_dnl.figures(str(folder)))


# --------------------------------------------------------------------------
# Known steps
# --------------------------------------------------------------------------

def test_known_steps(tmp_path):
    # fine window 0.1 and 0.12 dB a code, coarse window 0.1 and 0.105
    write_run(tmp_path)
    found = values(tmp_path)
    assert found["in_db_per_code_low"] == pytest.approx(0.105, rel=1e-9)
    assert found["in_db_per_code_high"] == pytest.approx(0.12, rel=1e-9)
    assert found["out_db_per_code_low"] == pytest.approx(1 / 32, rel=1e-9)
    assert found["out_db_per_code_high"] == pytest.approx(0.055, rel=1e-9)
    for trim in ("in", "out"):
        assert found[f"{trim}_step_lsb"] == pytest.approx(1.0, rel=1e-6)
        assert found[f"{trim}_least_lsb"] == pytest.approx(1.0, rel=1e-6)
        assert found[f"{trim}_check_lsb"] < 1e-6
    assert found["in_step_low_db"] == pytest.approx(0.105, rel=1e-6)
    assert found["in_step_high_db"] == pytest.approx(0.12, rel=1e-6)
    assert found["in_step_db"] == pytest.approx(0.12, rel=1e-6)
    assert found["out_step_low_db"] == pytest.approx(1 / 32, rel=1e-6)
    assert found["out_step_db"] == pytest.approx(0.055, rel=1e-6)
    assert found["step_db"] == pytest.approx(0.12, rel=1e-6)
    assert found["in_window_code"] == 512 and found["out_window_code"] == 512


@pytest.mark.parametrize("coarse_read, slope", [((28.0, 33.2, 39.6), 0.2),
                                                ((26.8, 33.2, 37.2), 0.2)])
def test_coarse_part_takes_its_larger_slope_in_either_order(tmp_path, coarse_read, slope):
    write_run(tmp_path, chain=window(coarse_read=coarse_read))
    found = values(tmp_path)
    assert found["in_db_per_code_low"] == pytest.approx(slope, rel=1e-9)
    assert found["in_step_db"] == pytest.approx(slope, rel=1e-6)
    assert found["in_worst_code"] < 256
    assert found["step_db"] == pytest.approx(slope, rel=1e-6)


@pytest.mark.parametrize("in_read", [(36.8, 40.0, 43.84), (36.16, 40.0, 43.2)])
def test_fine_part_takes_its_larger_slope_in_either_order(tmp_path, in_read):
    write_run(tmp_path, chain=window(in_read=in_read))
    found = values(tmp_path)
    assert found["in_db_per_code_high"] == pytest.approx(0.12, rel=1e-9)
    assert found["in_step_high_db"] == pytest.approx(0.12, rel=1e-6)


def test_segment_error_in_the_fine_part(tmp_path):
    write_run(tmp_path, in_bump=(5, 0.5))
    found = values(tmp_path)
    assert found["in_step_lsb"] == pytest.approx(1.5, rel=1e-6)
    assert found["in_least_lsb"] == pytest.approx(0.5, rel=1e-6)
    assert found["in_worst_code"] == 639
    assert found["in_step_db"] == pytest.approx(1.5 * 0.12, rel=1e-6)
    assert found["in_step_low_db"] == pytest.approx(0.105, rel=1e-6)


def test_segment_error_in_the_coarse_part(tmp_path):
    write_run(tmp_path, in_bump=(1, 2.0))
    found = values(tmp_path)
    assert found["in_step_lsb"] == pytest.approx(3.0, rel=1e-6)
    assert found["in_least_lsb"] == pytest.approx(-1.0, rel=1e-6)
    assert found["in_worst_code"] == 127
    assert found["in_step_db"] == pytest.approx(3.0 * 0.105, rel=1e-6)
    assert found["in_step_high_db"] == pytest.approx(0.12, rel=1e-6)


def test_step_onto_the_split_counts_in_the_coarse_part(tmp_path):
    # 4 LSB of 14 nA from code 255 to 256, which would be 9.3 LSB of 6 nA
    write_run(tmp_path, in_bump=(1, -3.0))
    found = values(tmp_path)
    assert found["in_step_lsb"] == pytest.approx(4.0, rel=1e-6)
    assert found["in_least_lsb"] == pytest.approx(-2.0, rel=1e-6)
    assert found["in_worst_code"] == 255
    assert found["in_step_low_db"] == pytest.approx(4.0 * 0.105, rel=1e-6)
    assert found["in_step_high_db"] == pytest.approx(0.12, rel=1e-6)


def test_falling_step_counts_by_its_size(tmp_path):
    write_run(tmp_path, out_bump=(2, 3.0))
    found = values(tmp_path)
    assert found["out_least_lsb"] == pytest.approx(-2.0, rel=1e-3)
    assert found["out_step_lsb"] == pytest.approx(4.0, rel=1e-3)
    assert found["out_worst_code"] == 255
    assert found["out_step_db"] == pytest.approx(4.0 / 32, rel=1e-3)


@pytest.mark.parametrize("worse", ["in", "out"])
def test_worse_trim_in_either_order(tmp_path, worse):
    bumps = {"in": (5, 2.0), "out": (5, 4.0)}
    write_run(tmp_path, **{f"{worse}_bump": bumps[worse]})
    found = values(tmp_path)
    expected = {"in": 3.0 * 0.12, "out": 5.0 * 0.055}[worse]
    assert found[f"{worse}_step_db"] == pytest.approx(expected, rel=1e-6)
    assert found["step_db"] == pytest.approx(expected, rel=1e-6)


# --------------------------------------------------------------------------
# Windows
# --------------------------------------------------------------------------

@pytest.mark.parametrize("code_in", [(384.0, 416.0, 448.0), (288.0, 320.0, 352.0)])
def test_lifted_window_takes_the_larger_slope(tmp_path, code_in):
    write_run(tmp_path, chain=window(code_in=code_in, in_read=(45.9, 49.9, 50.3)))
    found = values(tmp_path)
    assert found["in_window_code"] == code_in[1]
    assert found["in_db_per_code_high"] == pytest.approx(0.125, rel=1e-6)
    assert found["in_step_db"] == pytest.approx(0.125, rel=1e-6)
    assert found["out_window_code"] == 512


@pytest.mark.parametrize("codes", [(400.0, 432.0, 464.0), (544.0, 576.0, 608.0),
                                   (192.0, 224.0, 256.0), (0.0, 32.0, 64.0)])
def test_window_off_its_lifts_fails(tmp_path, codes):
    write_run(tmp_path, chain=window(code_in=codes))
    with pytest.raises(MeasureError, match="lift of the centre"):
        trim_dnl.figures(str(tmp_path))


@pytest.mark.parametrize("change, message", [
    ({"code_out": (448.0, 480.0, 512.0)}, "not about the centre"),
    ({"code_coarse": (128.0, 160.0, 192.0)}, "not about code 192")])
def test_window_off_its_place_fails(tmp_path, change, message):
    write_run(tmp_path, chain=window(**change))
    with pytest.raises(MeasureError, match=message):
        trim_dnl.figures(str(tmp_path))


@pytest.mark.parametrize("control", [{"in_vctrl": (1.0, 0.5, 1.0)},
                                     {"out_vctrl": (0.5, 0.5, 0.5)},
                                     {"coarse_vctrl": (0.0, 0.0, 0.0)}])
def test_reading_at_the_wrong_control_fails(tmp_path, control):
    write_run(tmp_path, chain=window(**control))
    with pytest.raises(MeasureError, match="not"):
        trim_dnl.figures(str(tmp_path))


@pytest.mark.parametrize("change", [
    {"code_in": (288.0, 320.0, 352.0), "in_read": (50.2, 51.0, 51.3)},
    {"coarse_read": (49.0, 50.0, 50.7)}])
def test_clamped_reading_fails(tmp_path, change):
    write_run(tmp_path, chain=window(**change))
    with pytest.raises(trim_dnl.DnlError, match="clamp"):
        trim_dnl.figures(str(tmp_path))


@pytest.mark.parametrize("change", [{"in_read": (43.84, 40.0, 36.8)},
                                    {"coarse_read": (33.0, 33.2, 33.1)},
                                    {"out_read": (-1.84, -3.6, -4.6)}])
def test_falling_chain_gain_fails(tmp_path, change):
    write_run(tmp_path, chain=window(**change))
    with pytest.raises(MeasureError, match="does not raise"):
        trim_dnl.figures(str(tmp_path))


# --------------------------------------------------------------------------
# DAC readings
# --------------------------------------------------------------------------

def test_falling_dac_fails(tmp_path):
    codes = np.array(trim_dnl.dac_codes(), dtype=float)
    write_run(tmp_path)
    write_dat(tmp_path / "trim_dnl_dac.dat",
              {"code_read": codes, "in_read": -ideal(codes, "in"),
               "out_read": ideal(codes, "out")})
    with pytest.raises(MeasureError, match="does not rise"):
        trim_dnl.figures(str(tmp_path))


@pytest.mark.parametrize("code, lsb, fails", [(341, 0.2, True), (127, 0.2, True),
                                              (383, -0.05, True), (900, 0.005, False)])
def test_check_code_off_its_sum_fails(tmp_path, code, lsb, fails):
    codes = np.array(trim_dnl.dac_codes(), dtype=float)
    write_run(tmp_path)
    current = ideal(codes, "in")
    current[list(codes).index(code)] += lsb * (14e-9 if code < 256 else 6e-9)
    write_dat(tmp_path / "trim_dnl_dac.dat",
              {"code_read": codes, "in_read": current, "out_read": ideal(codes, "out")})
    if not fails:
        assert values(tmp_path)["in_check_lsb"] == pytest.approx(abs(lsb), rel=1e-3)
        return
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

    chain = window()
    del chain["coarse_read"]
    write_run(tmp_path, chain=chain)
    with pytest.raises(MeasureError, match="no column 'coarse_read'"):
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


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def fingers(path, device):
    with open(path) as handle:
        line = next(line for line in handle if line.split()[:1] == [device])
    return int(re.search(r"\bnf=(\d+)", line).group(1))


def test_reference_lines_as_the_top_level_feeds_them():
    # every finger of the top level's itrim copies carries 96 nA
    top = os.path.join(ROOT, "netlist", "doogain.spice")
    for trim, copies in (("in", ("xtri", "xtriu")), ("out", ("xtro", "xtrou"))):
        netlist = os.path.join(ROOT, "netlist", f"trim_dac_{trim}.spice")
        assert trim_dnl.REF_UNITS[trim] == (fingers(netlist, "xmr"), fingers(netlist, "xmru"))
        for unit, units, copy in zip(trim_dnl.UNITS[trim], trim_dnl.REF_UNITS[trim], copies):
            assert unit * units == pytest.approx(96e-9 * fingers(top, copy), rel=1e-9)
        assert trim_dnl.UNITS[trim] == pytest.approx(UNITS[trim][:2], rel=1e-9)
        assert trim_dnl.SPLIT[trim] == UNITS[trim][2]


def test_decks_read_both_dacs_and_three_windows():
    text = trim_dnl.dac_deck("header.spice", "cells.spice")
    assert "iref_in  in_ref  0 1.344e-06" in text
    assert "irefu_in in_refu 0 2.88e-06" in text
    assert "iref_out  out_ref  0 3.072e-06" in text
    assert "irefu_out out_refu 0 6.144e-06" in text
    assert "c9 trim_dac_in\n" in text and "c9 trim_dac_out\n" in text
    assert text.count("\nop\n") == len(trim_dnl.dac_codes()) == 29 + len(trim_dnl.CHECKS)
    assert not set(trim_dnl.CHECKS) & set(trim_dnl.gain.trim_probe_codes())

    chain = trim_dnl.chain_deck("header.spice", "cells.spice")
    for code in (160, 192, 224):
        assert f"alterparam trim_in = {code}\n" in chain
    assert "  if lifts > 1\n" in chain
    assert "code_coarse coarse_read coarse_vctrl" in chain


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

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

# --------------------------------------------------------------------------
# test_loopgain.py   Loop cuts and known-answer loop gains
# --------------------------------------------------------------------------

import os
import shutil

import pytest

import loopgain
from loopgain import Loop, LoopError
from test_measure import two_pole_margin

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
TWO_POLE = os.path.join(CASES, "loop_two_pole.sp")
TWO_PATHS = os.path.join(CASES, "loop_two_paths.sp")

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None,
                                   reason="ngspice is not installed")


def two_pole_loop(**changes):
    fields = dict(name="two_pole", source="cells", subcircuit="loop_two_pole", net="fb",
                  gates=("xg1",), harness=("x1 0 drive return {cut}",),
                  cases={"only": {}})
    fields.update(changes)
    return Loop(**fields)


def empty_header(folder):
    path = folder / "header.spice"
    path.write_text("* no models\n")
    return str(path)


# --------------------------------------------------------------------------
# Cuts
# --------------------------------------------------------------------------

def test_cut_moves_gate_and_adds_ports():
    lines = loopgain.subcircuit(open(TWO_POLE).read(), "loop_two_pole", TWO_POLE)
    copy, added = loopgain.cut(lines, "fb", ("xg1",), "two_pole_cut")
    assert added == ["fb_drive", "fb"]
    assert copy[0] == ".subckt two_pole_cut vss fb_drive fb"
    assert "xg1 out fb_drive vss vss loop_gm" in copy
    assert "xg1_load xg1_load_d fb xg1_load_s xg1_load_b loop_gm" in copy
    assert ["r2", "buf", "fb", "1k"] in [line.split() for line in copy]


def test_missing_subcircuit_fails():
    with pytest.raises(LoopError, match="no subcircuit 'absent'"):
        loopgain.subcircuit(open(TWO_POLE).read(), "absent", TWO_POLE)


def test_missing_net_fails():
    lines = loopgain.subcircuit(open(TWO_POLE).read(), "loop_two_pole", TWO_POLE)
    with pytest.raises(LoopError, match="no net 'absent'"):
        loopgain.cut(lines, "absent", ("xg1",), "copy")


def test_gate_on_other_net_fails():
    lines = loopgain.subcircuit(open(TWO_POLE).read(), "loop_two_pole", TWO_POLE)
    with pytest.raises(LoopError, match="gate of xg1 is fb, not out"):
        loopgain.cut(lines, "out", ("xg1",), "copy")


def test_missing_device_fails():
    lines = loopgain.subcircuit(open(TWO_POLE).read(), "loop_two_pole", TWO_POLE)
    with pytest.raises(LoopError, match="no device xg9"):
        loopgain.cut(lines, "fb", ("xg9",), "copy")


NUMBERED = """.subckt mirror vdd g a b c
X1 a g vdd vdd pmos_unit w=16 l=2
X2 b g vdd vdd pmos_unit w=16 l=2
X3 c g vdd vdd pmos_unit w=16 l=2
X4 g g vdd vdd pmos_unit w=16 l=2
.ends
"""


def test_cut_by_drain_takes_numbered_devices():
    lines = loopgain.subcircuit(NUMBERED, "mirror", "numbered")
    copy, added = loopgain.cut(lines, "g", ("drain=a", "drain=b"), "mirror_cut")
    assert added == ["g_drive"]
    assert "X1 a g_drive vdd vdd pmos_unit w=16 l=2" in copy
    assert "X2 b g_drive vdd vdd pmos_unit w=16 l=2" in copy
    assert "X3 c g vdd vdd pmos_unit w=16 l=2" in copy
    assert "X4 g g vdd vdd pmos_unit w=16 l=2" in copy


SWAPPED = """.subckt mirror vdd g a b c
X1 vdd g a vdd pmos_unit w=16 l=2
X2 b g vdd vdd pmos_unit w=16 l=2
X3 vdd g c vdd pmos_unit w=16 l=2
X4 g g vdd vdd pmos_unit w=16 l=2
.ends
"""


def test_cut_by_drain_takes_fingers_written_either_way_round():
    lines = loopgain.subcircuit(SWAPPED, "mirror", "swapped")
    copy, _ = loopgain.cut(lines, "g", ("drain=a", "drain=b"), "mirror_cut")
    assert "X1 vdd g_drive a vdd pmos_unit w=16 l=2" in copy
    assert "X2 b g_drive vdd vdd pmos_unit w=16 l=2" in copy
    assert "X3 vdd g c vdd pmos_unit w=16 l=2" in copy
    assert "X4 g g vdd vdd pmos_unit w=16 l=2" in copy


def test_cut_by_absent_drain_fails():
    lines = loopgain.subcircuit(NUMBERED, "mirror", "numbered")
    with pytest.raises(LoopError, match="no device drain=d"):
        loopgain.cut(lines, "g", ("drain=a", "drain=d"), "mirror_cut")


def test_hold_feeds_gate_from_dc_copy():
    lines = loopgain.subcircuit(open(TWO_PATHS).read(), "loop_two_paths", TWO_PATHS)
    held = loopgain.hold(lines, "fb", ("xg2",))
    assert held[0] == lines[0]
    assert held[-1] == lines[-1]
    assert "xg1 out fb vss vss loop_gm" in held
    assert "xg2 out fb_held vss vss loop_gm" in held
    assert "lhold_fb_held fb fb_held 1e9" in held
    assert "chold_fb_held fb_held 0 1" in held


def test_hold_of_absent_device_fails():
    lines = loopgain.subcircuit(open(TWO_PATHS).read(), "loop_two_paths", TWO_PATHS)
    with pytest.raises(LoopError, match="no device xg9"):
        loopgain.hold(lines, "fb", ("xg9",))


def test_every_loop_of_the_table_cuts(tmp_path, project_root):
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(open(os.path.join(project_root, "netlist", f"{name}.spice")).read()
                             for name in ("gain_cell", "bias", "ptat", "expgen_core")))
    for loop in loopgain.LOOPS:
        lines, name = loopgain.cut_copy(loop, str(cells))
        assert any(line.startswith(f".subckt {name} ") for line in lines)
        assert sum(line.count("_drive") for line in lines) >= len(loop.gates)


# --------------------------------------------------------------------------
# Simulated loops
# --------------------------------------------------------------------------

@needs_ngspice
def test_two_pole_loop_margin(tmp_path):
    loop = two_pole_loop()
    text = loopgain.deck([loop], empty_header(tmp_path), TWO_POLE, "1.8")
    loopgain.simulate(text, str(tmp_path), "two_pole")
    [(_, _, margin, crossover)] = loopgain.margins([loop], str(tmp_path))

    # the second pole exists only through the gate load kept on the return side
    exact_margin, exact_crossover = two_pole_margin(100.0, 1e6, 159.15e6)
    assert margin == pytest.approx(exact_margin, abs=1.0)
    assert crossover == pytest.approx(exact_crossover, rel=0.02)


@needs_ngspice
@pytest.mark.parametrize("gates, held, dc_gain",
                         [(("xg1", "xg2"), (), 200.0),
                          (("xg1",), (("fb", ("xg2",)),), 100.0)])
def test_held_path_leaves_the_other_loop(tmp_path, gates, held, dc_gain):
    loop = two_pole_loop(subcircuit="loop_two_paths", gates=gates, held=held)
    text = loopgain.deck([loop], empty_header(tmp_path), TWO_PATHS, "1.8")
    loopgain.simulate(text, str(tmp_path), "two_paths")
    [(_, _, margin, crossover)] = loopgain.margins([loop], str(tmp_path))

    # both gate loads stay on fb, held or not
    exact_margin, exact_crossover = two_pole_margin(dc_gain, 1e6, 79.58e6)
    assert margin == pytest.approx(exact_margin, abs=1.0)
    assert crossover == pytest.approx(exact_crossover, rel=0.02)


@needs_ngspice
def test_ngspice_failure_raises(tmp_path):
    loop = two_pole_loop(harness=("x1 0 drive return {cut}", "xbad 0 nokit_device"))
    text = loopgain.deck([loop], empty_header(tmp_path), TWO_POLE, "1.8")
    with pytest.raises(LoopError, match="ngspice failed"):
        loopgain.simulate(text, str(tmp_path), "bad")


@needs_ngspice
def test_command_exits_non_zero_on_failed_simulation(tmp_path, monkeypatch, project_root, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".include nokit/models.spice\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(project_root, "netlist", "bias.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert loopgain.main(["vcm"]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "ngspice failed" in output.err


def test_gmin_warning_alone_does_not_void_a_run():
    log = ("Note: Starting dynamic gmin stepping\n"
           "Warning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\n"
           "Note: True gmin stepping completed\n")
    assert loopgain.log_errors(log) == []


def test_source_stepping_failure_voids_a_run():
    log = ("Warning: Dynamic gmin stepping failed\n"
           "Warning: True gmin stepping failed\n"
           "Warning: source stepping failed\n"
           "Note: Transient op started\n")
    assert loopgain.log_errors(log) == ["Warning: source stepping failed"]

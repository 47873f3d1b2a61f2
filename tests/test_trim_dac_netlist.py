# --------------------------------------------------------------------------
# test_trim_dac_netlist.py   Trim DAC netlist and its generator
# --------------------------------------------------------------------------

import os
import re

import pytest

import trim_dac_netlist

DACS  = tuple(trim_dac_netlist.DACS)
SPLIT = {"trim_dac_in": 256, "trim_dac_out": 512}
CODES = [0, 1, 127, 128, 129, 255, 256, 257, 383, 384, 511, 512, 513, 640, 767, 768, 1000,
         1023]


def devices(text):
    """name: (drain, gate, source, model, width, length, fingers)"""
    found = {}
    for line in text.splitlines():
        if not line.startswith("x"):
            continue
        fields = line.split()
        size = dict(re.findall(r"(\w+)=(\S+)", line))
        found[fields[0]] = (fields[1], fields[2], fields[3], fields[5], float(size["w"]),
                            float(size["l"]), int(size.get("nf", 1)))
    return found


def logic(text, code):
    """Every net of the static gates, switch by switch, for one code."""
    gates = [item for item in devices(text).values() if item[5] == trim_dac_netlist.GATE_LENGTH]
    level = {"vdd": 1, "vss": 0}
    level.update({f"d{k}": (code >> k) & 1 for k in range(10)})
    for _ in range(len(gates)):
        changed = False
        for rail in (1, 0):
            kind = "pfet" if rail else "nfet"
            reached = {"vdd" if rail else "vss"}
            grew = True
            while grew:
                grew = False
                for drain, gate, source, model, *_ in gates:
                    if kind not in model or level.get(gate) is None:
                        continue
                    if level[gate] != (0 if rail else 1):
                        continue
                    for near, far in ((source, drain), (drain, source)):
                        if near in reached and far not in reached:
                            reached.add(far)
                            grew = True
            for net in reached - {"vdd", "vss"}:
                if level.get(net) != rail:
                    level[net] = rail
                    changed = True
        if not changed:
            break
    return level


def conducting(found, level):
    """Names of the devices whose gate turns them on."""
    return {name for name, (drain, gate, source, model, *_) in found.items()
            if level.get(gate) == (0 if "pfet" in model else 1)}


@pytest.mark.parametrize("name", DACS)
def test_generator_writes_the_committed_netlist(name):
    with open(os.path.join(trim_dac_netlist.NETLISTS, f"{name}.spice")) as handle:
        assert handle.read() == trim_dac_netlist.netlist(name)


def test_check_fails_on_an_edited_or_missing_netlist(tmp_path):
    for name in DACS:
        (tmp_path / f"{name}.spice").write_text(trim_dac_netlist.netlist(name))
    assert trim_dac_netlist.main([str(tmp_path), "--check"]) == 0

    path = tmp_path / "trim_dac_out.spice"
    path.write_text(trim_dac_netlist.netlist("trim_dac_out").replace("w=32 l=20", "w=30 l=20", 1))
    assert trim_dac_netlist.main([str(tmp_path), "--check"]) == 1
    path.unlink()
    assert trim_dac_netlist.main([str(tmp_path), "--check"]) == 1


@pytest.mark.parametrize("name, ref, refu, diodes", [
    ("trim_dac_in", 2 * 64 + 64, 5 * 64 + 64, (96, 480)),
    ("trim_dac_out", 4 * 64 + 64, 3 * 64 + 64, (128, 128))])
def test_units_on_each_line(name, ref, refu, diodes):
    split = SPLIT[name]
    found = devices(trim_dac_netlist.netlist(name))
    units = {"ref": 0, "refu": 0, "gate": 0}
    for device, (drain, gate, source, model, width, length, fingers) in found.items():
        if length == trim_dac_netlist.UNIT_LENGTH and device not in ("xmr", "xmru"):
            assert width == trim_dac_netlist.UNIT_WIDTH * fingers, device
            units[gate] += fingers
    assert units == {"ref": ref, "refu": refu, "gate": 127}
    for segment in range(1, 8):
        line = "ref" if 128 * (segment - 1) < split else "refu"
        assert found[f"xms{segment}"][1] == line, segment
    assert (found["xmr"][6], found["xmru"][6]) == diodes
    assert found["xmr"][:3] == ("ref", "ref", "vdd")
    assert found["xmru"][:3] == ("refu", "refu", "vdd")


@pytest.mark.parametrize("name, sinks", [
    ("trim_dac_in", {"xmd": 64, "xmdu": 64, "xmkp": 128, "xmkpu": 128, "xmkn": 192}),
    ("trim_dac_out", {"xmd": 64, "xmdu": 64, "xmkp": 256, "xmkn": 192})])
def test_sink_fingers(name, sinks):
    found = devices(trim_dac_netlist.netlist(name))
    fingers = {device: item[6] for device, item in found.items() if "nfet" in item[3]
               and item[5] == trim_dac_netlist.SINK_LENGTH}
    assert fingers == sinks
    assert found["xmkp"][:2] == ("outp", "cp")
    assert found["xmkn"][:2] == ("outn", "cu")
    if "xmkpu" in found:
        assert found["xmkpu"][:2] == ("outp", "cu")


@pytest.mark.parametrize("name", DACS)
@pytest.mark.parametrize("code", CODES)
def test_decoder_and_gate_line(name, code):
    text = trim_dac_netlist.netlist(name)
    found = devices(text)
    level = logic(text, code)
    on = conducting(found, level)
    for segment in range(1, 8):
        steered = int((code >> 7) >= segment)
        assert (level[f"t{segment}"], level[f"tb{segment}"]) == (steered, 1 - steered)
        assert (f"xsp{segment}" in on, f"xsn{segment}" in on) == (steered, not steered)
    for bit in range(7):
        bit_set = (code >> bit) & 1
        assert (f"xbp{bit}" in on, f"xbn{bit}" in on) == (bit_set, not bit_set)

    upper = code >= SPLIT[name]
    lines = {found[device][2] for device in ("xmglp", "xmgln", "xmgup", "xmgun")
             if device in on}
    assert lines == {"refu" if upper else "ref"}
    assert {"xmgup", "xmgun"} <= on if upper else {"xmglp", "xmgln"} <= on

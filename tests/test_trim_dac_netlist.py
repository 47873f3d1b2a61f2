# --------------------------------------------------------------------------
# test_trim_dac_netlist.py   Trim DAC netlist and its generator
# --------------------------------------------------------------------------

import os
import re

import pytest

import trim_dac_netlist

NETLIST = os.path.join(trim_dac_netlist.ROOT, "netlist", "trim_dac.spice")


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


def test_generator_writes_the_committed_netlist():
    with open(NETLIST) as handle:
        assert handle.read() == trim_dac_netlist.netlist()


def test_check_fails_on_an_edited_netlist(tmp_path):
    path = tmp_path / "trim_dac.spice"
    path.write_text(trim_dac_netlist.netlist().replace("w=32 l=20", "w=31 l=20", 1))
    assert trim_dac_netlist.main([str(path), "--check"]) == 1
    assert trim_dac_netlist.main([str(tmp_path / "none.spice"), "--check"]) == 1
    path.write_text(trim_dac_netlist.netlist())
    assert trim_dac_netlist.main([str(path), "--check"]) == 0


def test_units_on_each_line():
    found = devices(trim_dac_netlist.netlist())
    units = {"ref": 0, "refu": 0}
    for name, (drain, gate, source, model, width, length, fingers) in found.items():
        if length == trim_dac_netlist.UNIT_LENGTH and gate in units and name not in ("xmr", "xmru"):
            assert width == fingers
            units[gate] += fingers
    assert units["ref"] == 16 * 32 + 31 + 128
    assert units["refu"] == 15 * 32 + 31 + 128
    assert found["xmkp"][6] == 512 and found["xmkn"][6] == 31 and found["xmku"][6] == 511


@pytest.mark.parametrize("code", [0, 1, 31, 32, 33, 480, 511, 512, 513, 543, 544, 1000, 1023])
def test_decoder_and_low_bit_enables(code):
    level = logic(trim_dac_netlist.netlist(), code)
    for segment in range(1, 32):
        on = int((code >> 5) >= segment)
        assert (level[f"t{segment}"], level[f"tb{segment}"]) == (on, 1 - on), segment
    upper = code >= 512
    for bit in range(5):
        on = (code >> bit) & 1
        assert level[f"gl{bit}"] == (on and not upper)
        assert level[f"glb{bit}"] == 1 - (on and not upper)
        assert level[f"gh{bit}"] == (on and upper)
        assert level[f"ghb{bit}"] == 1 - (on and upper)

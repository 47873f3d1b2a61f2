#!/usr/bin/env python3
# --------------------------------------------------------------------------
# trim_dac_netlist.py   Writes the segmented trim DAC netlist
# --------------------------------------------------------------------------

import argparse
import os
import sys

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLISTS = os.path.join(ROOT, "netlist")

PMOS = "sky130_fd_pr__pfet_01v8"
NMOS = "sky130_fd_pr__nfet_01v8"

UNIT_WIDTH     = 2
UNIT_LENGTH    = 20
LOW_BITS       = 7
SEGMENTS       = 7
SEGMENT_UNITS  = 64
SEGMENT_CODES  = 128
TRIM_CENTRE    = 512
SWITCH_WIDTH   = 1
SWITCH_LENGTH  = 0.5
GATE_LENGTH    = 0.15
GATE_PMOS      = 0.84
GATE_NMOS      = 0.42
SINK_LENGTH    = 8
SINK_FINGER    = 0.5
COPY_UNITS     = 64
TOP_BITS       = [f"d{k}" for k in range(LOW_BITS, 10)]
RULE           = "* " + "-" * 74

# name: (split code, units of the ref and refu diodes, title)
DACS = {
    "trim_dac_in":  (256, (96, 480), "Segmented input trim DAC, coarse below 256"),
    "trim_dac_out": (512, (128, 128), "Segmented output trim DAC, coarse above 512"),
}


# --------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------

def device(model, name, drain, gate, source, bulk, width, length, fingers=1):
    """One MOS line with the junction areas of its fingers, 0.29 um of
    diffusion beside each."""
    finger = width / fingers
    area = round(0.29 * finger, 3) * fingers
    perimeter = round(2 * finger + 0.58, 2) * fingers
    count = f" nf={fingers}" if fingers > 1 else ""
    return (f"{name:6s} {drain:6s} {gate:6s} {source:6s} {bulk:4s} {model} "
            f"w={width:g} l={length:g}{count} ad={area:.4g} as={area:.4g} "
            f"pd={perimeter:.4g} ps={perimeter:.4g}")


def pmos(name, drain, gate, source, width, length, fingers=1):
    return device(PMOS, name, drain, gate, source, "vdd", width, length, fingers)


def nmos(name, drain, gate, source, width, length, fingers=1):
    return device(NMOS, name, drain, gate, source, "vss", width, length, fingers)


def source_array(name, drain, gate, units):
    return pmos(name, drain, gate, "vdd", units * UNIT_WIDTH, UNIT_LENGTH, units)


def switch(name, drain, gate, source):
    return pmos(name, drain, gate, source, SWITCH_WIDTH, SWITCH_LENGTH)


# --------------------------------------------------------------------------
# Gates
# --------------------------------------------------------------------------

def inverter(name, output, input_):
    return [pmos(f"xp{name}", output, input_, "vdd", GATE_PMOS, GATE_LENGTH),
            nmos(f"xn{name}", output, input_, "vss", GATE_NMOS, GATE_LENGTH)]


def nand(name, output, first, second):
    middle = f"m{name}"
    return [pmos(f"xp{name}a", output, first, "vdd", GATE_PMOS, GATE_LENGTH),
            pmos(f"xp{name}b", output, second, "vdd", GATE_PMOS, GATE_LENGTH),
            nmos(f"xn{name}a", output, first, middle, GATE_NMOS, GATE_LENGTH),
            nmos(f"xn{name}b", middle, second, "vss", GATE_NMOS, GATE_LENGTH)]


def nor(name, output, first, second):
    middle = f"m{name}"
    return [pmos(f"xp{name}a", middle, first, "vdd", GATE_PMOS, GATE_LENGTH),
            pmos(f"xp{name}b", output, second, middle, GATE_PMOS, GATE_LENGTH),
            nmos(f"xn{name}a", output, first, "vss", GATE_NMOS, GATE_LENGTH),
            nmos(f"xn{name}b", output, second, "vss", GATE_NMOS, GATE_LENGTH)]


def decoder():
    """Gates of the thermometer decoder and the net of each segment's
    enable. With n bits decoded, output k (value >= k) is the new top bit OR
    output k below half scale, the top bit itself at half scale, and the top
    bit AND output k - half above it."""
    gates = []
    level = {1: TOP_BITS[0]}
    for n in range(2, len(TOP_BITS) + 1):
        half = 2 ** (n - 1)
        top = TOP_BITS[n - 1]
        outputs = {}
        for k in range(1, 2 ** n):
            if k < half:
                net = f"o{n}_{k}"
                gates += nor(net, f"{net}b", top, level[k])
                gates += inverter(f"i{n}_{k}", net, f"{net}b")
            elif k == half:
                net = top
            else:
                net = f"a{n}_{k}"
                gates += nand(net, f"{net}b", top, level[k - half])
                gates += inverter(f"j{n}_{k}", net, f"{net}b")
            outputs[k] = net
        level = outputs
    return gates, level


def renamed(line, alias):
    fields = line.split()
    fields[1:5] = [alias.get(field, field) for field in fields[1:5]]
    return (f"{fields[0]:6s} {fields[1]:6s} {fields[2]:6s} {fields[3]:6s} {fields[4]:4s} "
            + " ".join(fields[5:]))


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

def line_of(segment, split):
    """The gate line of a segment: ref below the split code, refu above."""
    return "ref" if (segment - 1) * SEGMENT_CODES < split else "refu"


def subcircuit(name, split, reference):
    """One DAC. Segment k carries the codes from 128 (k - 1) to 128 k and the
    binary set fills the segment being reached, so every code below split
    runs on ref and every code above it on refu."""
    lines = [f".subckt {name} vdd vss ref refu outp outn " + " ".join(f"d{k}" for k in range(10)),
             ""]

    # references and segments
    lines += ["* reference diodes",
              source_array("xmr", "ref", "ref", reference[0]),
              source_array("xmru", "refu", "refu", reference[1]),
              "",
              f"* segments, {SEGMENT_UNITS} units each"]
    lines += [source_array(f"xms{k}", f"s{k}", line_of(k, split), SEGMENT_UNITS)
              for k in range(1, SEGMENTS + 1)]

    # binary set
    select = split // SEGMENT_CODES
    lines += ["",
              "* binary set of the seven low bits",
              f"* Its gate line follows the segment being filled, ref below code {split} and",
              "* refu from there up. A gate line sits 0.4 V to 0.8 V above vss at 1.62 V,",
              "* where a lone pass device barely conducts, so each side is a transmission",
              "* gate.",
              pmos("xmglp", "gate", f"t{select}", "ref", SWITCH_WIDTH, SWITCH_LENGTH),
              nmos("xmgln", "gate", f"tb{select}", "ref", SWITCH_WIDTH, SWITCH_LENGTH),
              pmos("xmgup", "gate", f"tb{select}", "refu", SWITCH_WIDTH, SWITCH_LENGTH),
              nmos("xmgun", "gate", f"t{select}", "refu", SWITCH_WIDTH, SWITCH_LENGTH)]
    lines += [source_array(f"xmb{k}", f"b{k}", "gate", 2 ** k) for k in range(LOW_BITS)]

    # steering
    lines += ["",
              "* steering switches",
              "* A segment steers between the outputs, so it moves the difference by",
              "* twice its units. A clear low bit sends its current to vss rather than to",
              "* outn, because the binary set changes lines at the split and its idle",
              "* current would step outn there."]
    for k in range(1, SEGMENTS + 1):
        lines += [switch(f"xsp{k}", "outp", f"tb{k}", f"s{k}"),
                  switch(f"xsn{k}", "outn", f"t{k}", f"s{k}")]
    for k in range(LOW_BITS):
        lines += [switch(f"xbp{k}", "outp", f"db{k}", f"b{k}"),
                  switch(f"xbn{k}", "vss", f"d{k}", f"b{k}")]

    # decoder
    gates, level = decoder()
    alias = {}
    buffers = []
    for k in range(1, SEGMENTS + 1):
        if level[k] in TOP_BITS:
            buffers += inverter(f"t{k}", f"tb{k}", level[k])
            buffers += inverter(f"u{k}", f"t{k}", f"tb{k}")
        else:
            alias[level[k]] = f"t{k}"
            alias[f"{level[k]}b"] = f"tb{k}"
    lines += ["", "* thermometer decoder of d7 to d9"]
    lines += [renamed(line, alias) for line in gates + buffers]
    lines += ["", "* low-bit inverters"]
    for k in range(LOW_BITS):
        lines += inverter(f"d{k}", f"db{k}", f"d{k}")

    # centre sinks
    centre = TRIM_CENTRE // SEGMENT_CODES
    below = {"ref": 0, "refu": 0}
    for k in range(1, centre + 1):
        below[line_of(k, split)] += SEGMENT_UNITS
    above = (SEGMENTS - centre) * SEGMENT_UNITS
    lines += ["",
              "* centre sinks",
              "* At code 512 the lower four segments feed outp and the upper three outn.",
              "* The sinks null both outputs there, and their mismatch is one more offset",
              "* for the trim to absorb."]
    for line, copy, diode in (("ref", "cp", "xmd"), ("refu", "cu", "xmdu")):
        suffix = "" if line == "ref" else "u"
        lines += [source_array(f"xmc{suffix}", copy, line, COPY_UNITS),
                  nmos(diode, copy, copy, "vss", COPY_UNITS * SINK_FINGER, SINK_LENGTH,
                       COPY_UNITS)]
        if below[line]:
            lines.append(nmos(f"xmkp{suffix}", "outp", copy, "vss",
                              below[line] * SINK_FINGER, SINK_LENGTH, below[line]))
    lines.append(nmos("xmkn", "outn", "cu", "vss", above * SINK_FINGER, SINK_LENGTH, above))
    lines += [f".ends {name}", ""]
    return lines


def netlist(name):
    split, reference, title = DACS[name]
    lines = [RULE,
             f"* {name}.spice   {title}",
             RULE,
             "* Written by tools/trim_dac_netlist.py (make trim-dac). Edit the script,",
             "* not this file.",
             ""]
    return "\n".join(lines + subcircuit(name, split, reference))


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the trim DAC netlists")
    parser.add_argument("folder", nargs="?", default=NETLISTS)
    parser.add_argument("--check", action="store_true",
                        help="compare with the files in the folder instead of writing them")
    arguments = parser.parse_args(argv)

    for name in DACS:
        path = os.path.join(arguments.folder, f"{name}.spice")
        text = netlist(name)
        if not arguments.check:
            with open(path, "w") as handle:
                handle.write(text)
            continue
        try:
            with open(path) as handle:
                written = handle.read()
        except FileNotFoundError:
            print(f"trim_dac_netlist: {path}: file not found", file=sys.stderr)
            return 1
        if written != text:
            print(f"trim_dac_netlist: {path} differs from the generator", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

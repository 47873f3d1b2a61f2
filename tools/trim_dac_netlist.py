#!/usr/bin/env python3
# --------------------------------------------------------------------------
# trim_dac_netlist.py   Writes the segmented trim DAC netlist
# --------------------------------------------------------------------------

import argparse
import os
import sys

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "netlist", "trim_dac.spice")

PMOS = "sky130_fd_pr__pfet_01v8"
NMOS = "sky130_fd_pr__nfet_01v8"

UNIT_WIDTH     = 1
UNIT_LENGTH    = 20
LOW_BITS       = 5
SEGMENTS       = 31
SEGMENT_UNITS  = 32
REFERENCE      = 256
SWITCH_WIDTH   = 1
SWITCH_LENGTH  = 0.5
GATE_LENGTH    = 0.15
GATE_PMOS      = 0.84
GATE_NMOS      = 0.42
SINK_LENGTH    = 8
SINK_FINGER    = 0.5
COPY_UNITS     = 128
TOP_BITS       = [f"d{k}" for k in range(LOW_BITS, 10)]
RULE           = "* " + "-" * 74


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

def netlist():
    lines = [RULE,
             "* trim_dac.spice   Ten-bit segmented differential current trim DAC",
             RULE,
             "* Written by tools/trim_dac_netlist.py (make trim-dac). Edit the script,",
             "* not this file.",
             "",
             ".subckt trim_dac vdd vss ref refu outp outn " + " ".join(f"d{k}" for k in range(10)),
             ""]

    # references and segments
    lines += ["* reference diodes, 256 units each",
              "* A unit is w=1 l=20, about 1.6 % current sigma at 6 nA. The caller sinks",
              "* 256 units from ref (codes 0 to 512) and from refu (codes 512 to 1023), so",
              "* each gate line is driven by about half its own gate area and settles in",
              "* tens of microseconds after the supply ramp, where 16 units took 500 us.",
              source_array("xmr", "ref", "ref", REFERENCE),
              source_array("xmru", "refu", "refu", REFERENCE),
              "",
              "* lower segments and the seam, 32 units each on ref"]
    seam = (SEGMENTS + 1) // 2
    lines += [source_array(f"xms{k}", f"s{k}", "ref", SEGMENT_UNITS) for k in range(1, seam + 1)]
    lines += ["", "* upper segments, 32 units each on refu"]
    lines += [source_array(f"xms{k}", f"s{k}", "refu", SEGMENT_UNITS)
              for k in range(seam + 1, SEGMENTS + 1)]

    # low bits
    lines += ["",
              "* binary sources of the five low bits, one set on each line",
              "* The set on ref steers below code 512 and the set on refu above it, so the",
              "* caller can give the upper half a larger step. An idle set sends its whole",
              "* current to outn."]
    lines += [source_array(f"xml{k}", f"l{k}", "ref", 2 ** k) for k in range(LOW_BITS)]
    lines += [source_array(f"xmh{k}", f"h{k}", "refu", 2 ** k) for k in range(LOW_BITS)]

    # steering
    lines += ["",
              "* steering switches",
              "* A segment or bit that is on sends its current to outp, one that is off to",
              "* outn, so the code moves only the difference."]
    for k in range(1, SEGMENTS + 1):
        lines += [switch(f"xsp{k}", "outp", f"tb{k}", f"s{k}"),
                  switch(f"xsn{k}", "outn", f"t{k}", f"s{k}")]
    for half, enable in (("l", "gl"), ("h", "gh")):
        for k in range(LOW_BITS):
            lines += [switch(f"x{half}p{k}", "outp", f"{enable}b{k}", f"{half}{k}"),
                      switch(f"x{half}n{k}", "outn", f"{enable}{k}", f"{half}{k}")]

    # decoder
    # The last level's outputs take the segment names t1..t31 and tb1..tb31.
    # Segment 16 is d9 itself and gets its own pair of inverters.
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
    lines += ["",
              "* thermometer decoder of d5 to d9",
              "* Static CMOS, built up one bit at a time: with the low n-1 bits decoded,",
              "* output k of n bits is the new bit OR output k below half scale and the",
              "* new bit AND output k - half above it. Segment k is on for d9..d5 >= k."]
    lines += [renamed(line, alias) for line in gates + buffers]

    # low-bit enables
    lines += ["", "* low-bit gating, the ref set below code 512 and the refu set above it"]
    lines += inverter("d9", "d9b", "d9")
    for k in range(LOW_BITS):
        lines += nand(f"gl{k}", f"glb{k}", f"d{k}", "d9b")
        lines += inverter(f"gl{k}", f"gl{k}", f"glb{k}")
        lines += nand(f"gh{k}", f"ghb{k}", f"d{k}", "d9")
        lines += inverter(f"gh{k}", f"gh{k}", f"ghb{k}")

    # centre sinks
    lower = seam * SEGMENT_UNITS
    idle = 2 ** LOW_BITS - 1
    upper = (SEGMENTS - seam) * SEGMENT_UNITS + idle
    lines += ["",
              "* centre sinks",
              "* Code 512 puts 512 ref units into outp and 31 ref units and 511 refu units",
              "* into outn, so these sinks null both outputs there. Their mismatch is one",
              "* more offset for the trim to absorb. Each line drives its sinks through a",
              "* copy of 128 units into an NMOS diode of 128 fingers.",
              source_array("xmc", "cp", "ref", COPY_UNITS),
              nmos("xmd", "cp", "cp", "vss", COPY_UNITS * SINK_FINGER, SINK_LENGTH, COPY_UNITS),
              nmos("xmkp", "outp", "cp", "vss", lower * SINK_FINGER, SINK_LENGTH, lower),
              nmos("xmkn", "outn", "cp", "vss", idle * SINK_FINGER, SINK_LENGTH, idle),
              source_array("xmcu", "cu", "refu", COPY_UNITS),
              nmos("xmdu", "cu", "cu", "vss", COPY_UNITS * SINK_FINGER, SINK_LENGTH, COPY_UNITS),
              nmos("xmku", "outn", "cu", "vss", upper * SINK_FINGER, SINK_LENGTH, upper),
              ".ends trim_dac"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the trim DAC netlist")
    parser.add_argument("output", nargs="?", default=NETLIST)
    parser.add_argument("--check", action="store_true",
                        help="compare with the output file instead of writing it")
    arguments = parser.parse_args(argv)

    text = netlist()
    if arguments.check:
        try:
            with open(arguments.output) as handle:
                written = handle.read()
        except FileNotFoundError:
            print(f"trim_dac_netlist: {arguments.output}: file not found", file=sys.stderr)
            return 1
        if written != text:
            print(f"trim_dac_netlist: {arguments.output} differs from the generator",
                  file=sys.stderr)
            return 1
        return 0
    with open(arguments.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# --------------------------------------------------------------------------
# loopgain.py   Loop gain of loops closed inside one subcircuit
# --------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure                                          # noqa: E402
from measure import MeasureError, read_table            # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


GMIN_WARNING = re.compile(r"\s*warning: (dynamic|true) gmin stepping failed", re.IGNORECASE)


class LoopError(Exception):
    pass


@dataclass
class Loop:
    name: str
    source: str            # "cells" for $SIGNOFF_NETLIST, else a path from the project root
    subcircuit: str
    net: str
    gates: tuple
    harness: tuple
    cases: dict
    parent: tuple = None   # (path, subcircuit, instance) that holds the cut subcircuit
    shared: bool = False   # the net is a port that the harness ties to return
    held: tuple = ()       # (net, gates) pairs fed from a DC-only copy of the net


# --------------------------------------------------------------------------
# Loops
# --------------------------------------------------------------------------

# The harness is the body of one subcircuit with ports vdd, drive and
# return. {cut} names the cut copy, whose ports are the original ones, then
# the drive side, then the return side when the net was internal. Fields in
# braces come from the case.

BIAS = ("vref vref 0 1.0",
        "xbias vdd 0 vref vcm vbn vbp bias")

GAIN = {"x0": {"vgain": 1.0}, "x1": {"vgain": 1.3}}

# inputs at vcm through half of the 200 ohm source
CELL_INPUTS = ("rinp vcm inp 100",
               "rinn vcm inn 100")

# expgen outputs held near the replica's levels
GENERATOR = BIAS + (
    "vctrl vctrl 0 {vctrl}",
    "vsrc src 0 0.15",
    "vsnk snk 0 0.9",
    "vtrim trim 0 0.6",
    "xgen vdd 0 vctrl vref vbn vbp src snk src src trim drive return {cut}")

CONTROL = {"x0": {"vctrl": 0.0}, "x1": {"vctrl": 1.0}}

# stage 1 drives stage 2, the four cells of stage 3 share one break
# because their common mode moves as one. Each stage has its own slow
# integrator on its shared midpoint and slw node.
STAGE1_LOAD = (
    "x2a vdd 0 vbn o1p o1n o2p o2n vgain vcm m2 w2 gain_cell",
    "x2b vdd 0 vbn o1p o1n o2p o2n vgain vcm m2 w2 gain_cell",
    "xw2 vdd 0 vbn vcm m2 w2 cm_slow",
    "x3a vdd 0 vbn o2p o2n o3p o3n vgain vcm m3 w3 gain_cell",
    "x3b vdd 0 vbn o2p o2n o3p o3n vgain vcm m3 w3 gain_cell",
    "x3c vdd 0 vbn o2p o2n o3p o3n vgain vcm m3 w3 gain_cell",
    "x3d vdd 0 vbn o2p o2n o3p o3n vgain vcm m3 w3 gain_cell",
    "xw3 vdd 0 vbn vcm m3 w3 cm_slow",
    "clp o3p 0 0.5p",
    "cln o3n 0 0.5p")

STAGE3_LOAD = ("clp o3p 0 0.5p",
               "cln o3n 0 0.5p")

STAGE1 = BIAS + CELL_INPUTS + (
    "vgain vgain 0 {vgain}",
    "x1 vdd 0 vbn inp inn o1p o1n vgain vcm m1 w1 drive return {cut}",
    "xw1 vdd 0 vbn vcm m1 w1 cm_slow") + STAGE1_LOAD

def stage3(slw, ports):
    """The four cut cells of stage 3 on one slow integrator, whose output is
    the node slw; ports follows vcm and the midpoint on each cut cell."""
    cells = tuple(f"x3{unit} vdd 0 vbn inp inn o3p o3n vgain vcm m3 {ports} {{cut}}"
                  for unit in "abcd")
    return (BIAS + CELL_INPUTS + ("vgain vgain 0 {vgain}",) + cells
            + (f"xw3 vdd 0 vbn vcm m3 {slw} cm_slow",) + STAGE3_LOAD)


STAGE3 = stage3("w3", "w3 drive return")

# slw is a port shared by the cells of a stage, so the return side is the
# shared node itself
STAGE1_SLOW = BIAS + CELL_INPUTS + (
    "vgain vgain 0 {vgain}",
    "x1 vdd 0 vbn inp inn o1p o1n vgain vcm m1 return drive {cut}",
    "xw1 vdd 0 vbn vcm m1 return cm_slow") + STAGE1_LOAD

STAGE3_SLOW = stage3("return", "return drive")

# vcm pin with 0 or 20 pF, open, sinking or sourcing 10 uA
VCM_PIN = ("vref vref 0 1.0",
           "xbias vdd 0 vref vcm vbn vbp drive return {cut}",
           "cload vcm 0 {cload}",
           "iload vcm 0 {iload}")

VCM_LOADS = {f"c{c}p_{load}": {"cload": f"{c}p", "iload": current}
             for c in (0, 20)
             for load, current in (("open", "0"), ("sink", "10u"), ("source", "-10u"))}

LOOPS = [
    # fast CMFB path, cut at the trimmed loads with the slow path closed
    Loop("cmfb_stage1", "cells", "gain_cell", "pcm", ("drain=outn", "drain=outp"), STAGE1,
         GAIN),
    Loop("cmfb_stage3", "cells", "gain_cell", "pcm", ("drain=outn", "drain=outp"), STAGE3,
         GAIN),

    # slow CMFB path, cut at the integrator output with the fast path closed
    Loop("cmfb_slow_stage1", "cells", "gain_cell", "slw", ("drain=vbp_loc",), STAGE1_SLOW, GAIN,
         shared=True),
    Loop("cmfb_slow_stage3", "cells", "gain_cell", "slw", ("drain=vbp_loc",), STAGE3_SLOW, GAIN,
         shared=True),

    # vcm buffer, cut at the input pair with the Miller loop closed. The
    # Miller loop alone is cut at the output device with the pair held, since
    # a cut there leaves the pair's path through Cc closed as positive feedback.
    Loop("vcm_buffer", "cells", "bias", "fb", ("xmb2",), VCM_PIN, VCM_LOADS),
    Loop("vcm_miller", "cells", "bias", "bo", ("xmb6",), VCM_PIN, VCM_LOADS,
         held=(("fb", ("xmb2",)),)),

    # The core is simulated from its extraction, whose devices are numbered,
    # so the mirror units are found by their drains.
    Loop("ptat", "cells", "expgen_core", "vbp_ptat", ("drain=e1", "drain=rtop"),
         GENERATOR, CONTROL, parent=("netlist/expgen.spice", "expgen", "xcore")),

    Loop("vtoi_ctrl", "netlist/expgen.spice", "expgen", "vc_gate", ("xfc",),
         GENERATOR, CONTROL),

    Loop("vtoi_ref", "netlist/expgen.spice", "expgen", "vr_gate", ("xfr",),
         GENERATOR, CONTROL),

    Loop("equalizer", "netlist/expgen.spice", "expgen", "vga", ("xpa",),
         GENERATOR, CONTROL),
]

# bench: figure name to the loops whose lowest margin it prints
BENCHES = {
    "cmfb":      {"phase_margin_deg": ("cmfb_stage1", "cmfb_stage3",
                                      "cmfb_slow_stage1", "cmfb_slow_stage3"),
                  "fast_pm_deg":      ("cmfb_stage1", "cmfb_stage3"),
                  "slow_pm_deg":      ("cmfb_slow_stage1", "cmfb_slow_stage3")},
    "vcm":       {"phase_margin_deg": ("vcm_buffer", "vcm_miller"),
                  "buffer_pm_deg":    ("vcm_buffer",),
                  "miller_pm_deg":    ("vcm_miller",)},
    "generator": {"phase_margin_deg": ("ptat", "vtoi_ctrl", "vtoi_ref", "equalizer"),
                  "ptat_pm_deg":      ("ptat",),
                  "vtoi_ctrl_pm_deg": ("vtoi_ctrl",),
                  "vtoi_ref_pm_deg":  ("vtoi_ref",),
                  "equalizer_pm_deg": ("equalizer",)},
}

SWEEP = "ac dec 20 1 10e9"


# --------------------------------------------------------------------------
# Netlist text
# --------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise LoopError(f"continuation with nothing to continue: '{raw}'")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name, where):
    """The lines of one subcircuit, .subckt and .ends included."""
    body = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                body = [line]
        else:
            body.append(line)
            if keyword == ".ends":
                return body
            if keyword == ".subckt":
                raise LoopError(f"{where}: nested .subckt inside {name}")
    if body is None:
        raise LoopError(f"{where}: no subcircuit '{name}'")
    raise LoopError(f"{where}: subcircuit '{name}' has no .ends")


def instance_nodes(words):
    """Nodes and subcircuit name of an x line: the last word without '='
    is the subcircuit, the words between it and the name are nodes."""
    plain = [index for index, word in enumerate(words) if "=" not in word]
    last = plain[-1]
    return words[1:last], words[last]


def on_drain(words, net, drains, found):
    """True for a MOS instance with its gate on net and its drain in drains.
    An extraction may write a finger's drain and source either way round,
    so either terminal counts."""
    if not drains or not words[0].lower().startswith("x"):
        return False
    nodes, _ = instance_nodes(words)
    if len(nodes) != 4 or nodes[1].lower() != net:
        return False
    ends = [node.lower() for node in (nodes[0], nodes[2]) if node.lower() in drains]
    if not ends:
        return False
    found.update(f"drain={end}" for end in ends)
    return True


def cut(lines, net, gates, new_name, drive=None):
    """Copy of a subcircuit with the gates of the named devices moved from
    net to net_drive. A gate given as drain=NODE takes every device with its
    gate on net and its drain on NODE, which an extraction's numbered devices
    need. Returns the lines and the ports added."""
    net = net.lower()
    drive = drive or f"{net}_drive"
    header = lines[0].split()
    old_name = header[1]
    ports = [port.lower() for port in header[2:]]
    wanted = {gate.lower() for gate in gates if not gate.lower().startswith("drain=")}
    drains = {gate.lower().split("=", 1)[1] for gate in gates
              if gate.lower().startswith("drain=")}
    found = set()
    body = []

    seen = net in ports or any(net in (word.lower() for word in line.split()[1:])
                               for line in lines[1:-1] if not line.startswith("."))
    if not seen:
        raise LoopError(f"{old_name}: no net '{net}'")

    for line in lines[1:-1]:
        words = line.split()
        name = words[0].lower()
        if name not in wanted and not on_drain(words, net, drains, found):
            body.append(line)
            continue

        if not name.startswith("x"):
            raise LoopError(f"{old_name}: {words[0]} is not a subcircuit instance")
        nodes, model = instance_nodes(words)
        if len(nodes) != 4:
            raise LoopError(f"{old_name}: {words[0]} has {len(nodes)} nodes, not d g s b")
        if nodes[1].lower() != net:
            raise LoopError(f"{old_name}: the gate of {words[0]} is {nodes[1]}, not {net}")
        found.add(name)
        drain, _, source, bulk = nodes
        parameters = words[6:]

        # The cut gate keeps its load on the return side through a copy whose
        # other terminals follow the original's, so only its gate current
        # reaches the circuit.
        body.append(" ".join([words[0], drain, drive, source, bulk, model] + parameters))
        copies = []
        for terminal, node in (("d", drain), ("s", source), ("b", bulk)):
            copies.append(f"{name}_load_{terminal}")
            body.append(f"e{name}_{terminal} {name}_load_{terminal} 0 {node} 0 1")
        body.append(" ".join([f"{name}_load", copies[0], net, copies[1], copies[2], model]
                             + parameters))

    missing = (wanted | {f"drain={drain}" for drain in drains}) - found
    if missing:
        raise LoopError(f"{old_name}: no device {', '.join(sorted(missing))}")

    added = [drive] if net in ports else [drive, net]
    head = " ".join([".subckt", new_name] + header[2:] + added)
    return [head] + body + [f".ends {new_name}"], added


def hold(lines, net, gates):
    """Copy of a subcircuit whose named gates see net at DC only, so every
    loop through them is open in the AC sweep while the operating point
    stays closed."""
    held = f"{net.lower()}_held"
    copy, _ = cut(lines, net, gates, lines[0].split()[1], drive=held)
    tie = [f"lhold_{held} {net} {held} 1e9",
           f"chold_{held} {held} 0 1"]
    return [lines[0]] + copy[1:-1] + tie + [lines[-1]]


def hoist(lines, instance, child, child_name, child_net, new_name):
    """Copy of a parent whose instance of child now points at the cut copy,
    with the drive side carried out beside the net as its return side."""
    header = lines[0].split()
    parent = header[1]
    ports = [port.lower() for port in header[2:]]
    body = []
    outer = None

    for line in lines[1:-1]:
        words = line.split()
        if words[0].lower() != instance.lower():
            body.append(line)
            continue
        nodes, model = instance_nodes(words)
        if model.lower() != child.lower():
            raise LoopError(f"{parent}: {instance} is a {model}, not a {child}")
        outer = nodes[child_net].lower()
        last = 1 + len(nodes)
        body.append(" ".join(words[:last] + [f"{outer}_drive", child_name] + words[last + 1:]))

    if outer is None:
        raise LoopError(f"{parent}: no instance '{instance}'")
    added = [f"{outer}_drive"] + ([] if outer in ports else [outer])
    head = " ".join([".subckt", new_name] + header[2:] + added)
    return [head] + body + [f".ends {new_name}"], added


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror}") from None


def cut_copy(loop, cells_path):
    """Lines of the cut copies of one loop and the name of the outer one."""
    where = cells_path if loop.source == "cells" else os.path.join(ROOT, loop.source)
    lines = subcircuit(read_text(where), loop.subcircuit, where)
    for net, gates in loop.held:
        lines = hold(lines, net, gates)
    name = f"{loop.subcircuit}_{loop.name}_cut"
    copy, added = cut(lines, loop.net, loop.gates, name)
    if loop.shared:
        if len(added) != 1:
            raise LoopError(f"{loop.name}: net {loop.net} is not a port, so it cannot be shared")
        return copy, name
    if loop.parent is None:
        if len(added) != 2:
            raise LoopError(f"{loop.name}: net {loop.net} is a port, so the loop needs a parent")
        return copy, name

    path, parent, instance = loop.parent
    parent_lines = subcircuit(read_text(os.path.join(ROOT, path)), parent, path)
    position = [port.lower() for port in lines[0].split()[2:]].index(loop.net.lower())
    parent_name = f"{parent}_{loop.name}_cut"
    parent_copy, added = hoist(parent_lines, instance, loop.subcircuit, name, position,
                               parent_name)
    if len(added) != 2:
        raise LoopError(f"{loop.name}: net {loop.net} is a port of {parent} too")
    return copy + parent_copy, parent_name


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def case_names(loops):
    return [(loop, case) for loop in loops for case in loop.cases]


def deck(loops, header, cells, vdd):
    lines = [f"loop gain of {', '.join(loop.name for loop in loops)}",
             f".include {header}",
             f".include {cells}"]

    cut_names = {}
    for loop in loops:
        copy, cut_names[loop.name] = cut_copy(loop, cells)
        lines += [""] + copy

    breaks = []
    for index, (loop, case) in enumerate(case_names(loops)):
        harness = f"harness_{loop.name}_{case}"
        fields = dict(loop.cases[case], cut=cut_names[loop.name])
        lines += ["", f".subckt {harness} vdd drive return"]
        try:
            lines += [line.format(**fields) for line in loop.harness]
        except KeyError as error:
            raise LoopError(f"{loop.name}: case {case} sets no {error}") from None
        lines.append(f".ends {harness}")

        # DC-preserving break, T = -v(return) / v(drive)
        breaks += [f"x{index} vdd d{index} r{index} {harness}",
                   f"lbreak{index} r{index} d{index} 1e9",
                   f"cinject{index} d{index} i{index} 1",
                   f"vinject{index} i{index} 0 dc 0 ac 1"]

    lines += ["", f"vdd vdd 0 {vdd}"] + breaks
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              SWEEP]
    for index, (loop, case) in enumerate(case_names(loops)):
        lines += [f"let loop_gain = -v(r{index}) / v(d{index})",
                  "let mag_db = db(loop_gain)",
                  "let phase_deg = 180 / pi * cph(loop_gain)",
                  f"wrdata {data_name(loop, case)} mag_db phase_deg"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def data_name(loop, case):
    return f"loop_{loop.name}_{case}.dat"


# --------------------------------------------------------------------------
# Run and figures
# --------------------------------------------------------------------------

def simulate(text, folder, name):
    deck_path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck_path, "w") as handle:
        handle.write(text)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        output = handle.read()

    # ngspice exits with 0 after some failed analyses, so its log is read too
    errors = log_errors(output)
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise LoopError(f"ngspice failed on {deck_path}: {first} (see {log_path})")


def log_errors(output):
    """Lines of an ngspice log that void a run. A gmin-stepping warning is
    followed by the next method, so only source stepping, the last before a
    transient operating point, counts."""
    return [line for line in output.splitlines()
            if re.match(r"\s*(error|.*fatal|.*aborted|.*failed)", line, re.IGNORECASE)
            and not GMIN_WARNING.match(line)]


def margins(loops, folder):
    """(loop, case, margin_deg, crossover_hz) of every case, each also
    reported on stderr."""
    results = []
    failures = []
    for loop, case in case_names(loops):
        path = os.path.join(folder, data_name(loop, case))
        table = read_table(path, ["frequency", "mag_db", "phase_deg"])
        label = f"{loop.name} {case}"

        # A loop whose gain never reaches 0 dB is out of regulation, so it
        # fails instead of passing as unconditionally stable
        try:
            margin, crossover = measure.phase_margin(table["frequency"], table["mag_db"],
                                                     table["phase_deg"])
        except MeasureError as error:
            failures.append(f"{label}: {error} (peak {table['mag_db'].max():.1f} dB)")
            print(failures[-1], file=sys.stderr)
            continue
        print(f"{label}: {margin:.1f} deg at {crossover / 1e6:.4g} MHz", file=sys.stderr)
        results.append((loop, case, margin, crossover))

    if failures:
        raise LoopError(f"{len(failures)} case(s) without a crossover, first {failures[0]}")
    return results


def figures(bench, results):
    named = []
    for figure, members in BENCHES[bench].items():
        chosen = [item for item in results if item[0].name in members]
        worst = min(chosen, key=lambda item: item[2])
        named.append((figure, worst[2]))
        if figure == "phase_margin_deg":
            named.append(("crossover_mhz", worst[3] / 1e6))
            print(f"lowest margin: {worst[0].name} {worst[1]}", file=sys.stderr)
    return named


def run(bench, loops, header, cells, folder, vdd):
    simulate(deck(loops, header, cells, vdd), folder, f"loop_{bench}")
    return figures(bench, margins(loops, folder))


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise LoopError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin of the loops that close "
                                     "inside one subcircuit, as a sign-off command bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)

    members = {name for names in BENCHES[arguments.bench].values() for name in names}
    loops = [loop for loop in LOOPS if loop.name in members]
    try:
        named = run(arguments.bench, loops,
                    os.path.abspath(environment("SIGNOFF_HEADER")),
                    os.path.abspath(environment("SIGNOFF_NETLIST")),
                    environment("SIGNOFF_DIR"),
                    environment("SIGNOFF_VDD"))
    except (LoopError, MeasureError, OSError) as error:
        print(f"loopgain {arguments.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in named:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

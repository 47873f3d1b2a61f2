#!/usr/bin/env python3
# --------------------------------------------------------------------------
# device_op.py   Operating point of every MOSFET in the chain
# --------------------------------------------------------------------------

import argparse
import csv
import glob
import math
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import gmid                                             # noqa: E402
from loopgain import log_errors                         # noqa: E402
from measure import MeasureError, read_table            # noqa: E402

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HARNESS = os.path.join(ROOT, "bench", "chain.inc")
RESULTS = "device_op.csv"

# control points, label and vctrl
POINTS     = (("x0", 0.0), ("x_half", 0.5), ("x1", 1.0))
PARAMETERS = ("id", "gm", "gds", "vgs", "vds", "vdsat", "vth", "vbs")
COLUMNS    = ("corner", "point", "device", "model", "w", "l", "nf",
              "id", "gm", "gds", "vgs", "vds", "vdsat", "vth", "vsb",
              "gm_id", "id_w", "margin", "gm_gds")

MOSFET  = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt)?$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class OperatingPointError(Exception):
    pass


# --------------------------------------------------------------------------
# Netlists
# --------------------------------------------------------------------------

def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments
    dropped, in lower case. Included files are read in place, relative to
    the project's root or to the including file."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except FileNotFoundError:
        raise OperatingPointError(f"{path}: file not found") from None

    lines = []
    for line in raw:
        stripped = line.split(";")[0].rstrip()
        if not stripped.strip() or stripped.lstrip().startswith("*"):
            continue
        if stripped.lstrip().startswith("+"):
            if not lines:
                raise OperatingPointError(f"{path}: continuation without a line")
            lines[-1] += " " + stripped.lstrip()[1:]
            continue
        lines.append(stripped.strip())

    text = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            name = match.group(1).strip("\"'")
            candidates = [os.path.join(base, name)
                          for base in (os.path.dirname(os.path.abspath(path)), ROOT)]
            included = next((candidate for candidate in candidates
                             if os.path.isfile(candidate)), candidates[0])
            text += logical_lines(included)
        else:
            text.append(line.lower())
    return text


def instance(line):
    """(name, target, parameters) of an X line."""
    fields = line.split()
    positional = [field for field in fields if "=" not in field]
    parameters = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            parameters[key] = value
    if len(positional) < 2:
        raise OperatingPointError(f"unparsed instance line '{line}'")
    return positional[0], positional[-1], parameters


def subcircuits(lines):
    """Subcircuit name to its X lines, and the top level's X lines under
    None. Only X lines matter, because every MOSFET of the kit is a
    subcircuit."""
    found = {None: []}
    current = None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            current = fields[1]
            found[current] = []
        elif fields[0] == ".ends":
            current = None
        elif fields[0].startswith("x"):
            found[current].append(instance(line))
    return found


def number(text):
    """A netlist value with an optional SPICE scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.match(r"^([-+0-9.eE]+)([a-z]?)", text)
    if not match:
        raise OperatingPointError(f"not a number: '{text}'")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def devices(found, top="xdut"):
    """(path, model, w, l, nf) of every MOSFET under the top instance."""
    listed = []

    def walk(prefix, cell, depth):
        if depth > 20:
            raise OperatingPointError(f"{prefix}: hierarchy too deep")
        for name, target, parameters in found[cell]:
            path = f"{prefix}.{name}" if prefix else name
            if MOSFET.match(target):
                try:
                    listed.append((path, target, number(parameters["w"]),
                                   number(parameters["l"]),
                                   int(number(parameters.get("nf", "1")))))
                except KeyError:
                    raise OperatingPointError(f"{path}: no w or l") from None
            elif target in found:
                walk(path, target, depth + 1)

    tops = [item for item in found[None] if item[0] == top]
    if len(tops) != 1:
        raise OperatingPointError(f"no single top instance {top}")
    if tops[0][1] not in found:
        raise OperatingPointError(f"subcircuit {tops[0][1]} not found")
    walk(top, tops[0][1], 0)
    walk_top = [path for path, *_ in listed]
    if len(set(walk_top)) != len(walk_top):
        raise OperatingPointError("a device path is listed twice")
    return listed


def reference(path, model, parameter):
    return f"@m.{path}.m{model}[{parameter}]"


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def harness():
    """bench/chain.inc with its includes made absolute."""
    try:
        with open(HARNESS) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise OperatingPointError(f"{HARNESS}: file not found") from None
    text = []
    for line in lines:
        match = INCLUDE.match(line)
        text.append(f".include {os.path.join(ROOT, match.group(1))}" if match else line)
    return text


def data_name(label):
    return f"device_op_{label}.dat"


def deck_text(header, cells, listed):
    control = []
    for label, control_voltage in POINTS:
        control += ["", f"* x = {control_voltage:g}",
                    f"alter vctrl dc = {control_voltage:g}",
                    "op",
                    "setplot new",
                    f"let index_{label} = vector({len(listed)})"]
        for parameter in PARAMETERS:
            control.append(f"let {parameter}_{label} = vector({len(listed)})")
        for index, (path, model, *_) in enumerate(listed):
            for parameter in PARAMETERS:
                control.append(f"let {parameter}_{label}[{index}] = "
                               f"{reference(path, model, parameter)}")
        control.append(f"setscale index_{label}")
        control.append(f"wrdata {data_name(label)} "
                       + " ".join(f"{parameter}_{label}" for parameter in PARAMETERS))

    lines = ["doogain operating point of every MOSFET at three control points",
             f".include {header}", f".include {cells}", "", *harness(), "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text):
    """Run the deck in batch mode and fail on its exit code or log."""
    path = os.path.join(folder, "device_op.sp")
    log = os.path.join(folder, "device_op.log")
    with open(path, "w") as handle:
        handle.write(text)
    began = time.monotonic()
    with open(log, "w") as handle:
        code = subprocess.call(["ngspice", "-b", path], cwd=folder, stdout=handle,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(log) as handle:
        errors = log_errors(handle.read())
    if code != 0 or errors:
        first = errors[0].strip() if errors else f"exit code {code}"
        raise OperatingPointError(f"ngspice failed on {path}: {first} (see {log})")
    print(f"device_op: {time.monotonic() - began:.1f} s", file=sys.stderr)


# --------------------------------------------------------------------------
# Results
# --------------------------------------------------------------------------

def rows(folder, listed, corner):
    """One row of COLUMNS a device and control point. Currents and voltages
    are magnitudes, and vsb is positive for a reverse-biased body."""
    found = []
    for label, _ in POINTS:
        names = [f"{parameter}_{label}" for parameter in PARAMETERS]
        table = read_table(os.path.join(folder, data_name(label)), names, min_rows=1)
        if len(table[names[0]]) != len(listed):
            raise OperatingPointError(f"{data_name(label)}: {len(table[names[0]])} rows "
                                      f"for {len(listed)} devices")
        for index, (path, model, width, length, fingers) in enumerate(listed):
            value = {parameter: float(table[f"{parameter}_{label}"][index])
                     for parameter in PARAMETERS}
            pmos = "pfet" in model
            current = abs(value["id"])
            if current > 0:
                ratio = value["gm"] / current
            else:
                ratio = 0.0
            body = value["vbs"] if pmos else -value["vbs"]
            found.append({
                "corner": corner, "point": label, "device": path, "model": model,
                "w": width, "l": length, "nf": fingers,
                "id": current, "gm": value["gm"], "gds": value["gds"],
                "vgs": abs(value["vgs"]), "vds": abs(value["vds"]),
                "vdsat": abs(value["vdsat"]), "vth": abs(value["vth"]), "vsb": body,
                "gm_id": ratio, "id_w": current / width,
                "margin": abs(value["vds"]) - abs(value["vdsat"]),
                "gm_gds": value["gm"] / value["gds"] if value["gds"] > 0 else math.inf,
            })
    return found


def write_results(path, found):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in found:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def read_results(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
                raise OperatingPointError(f"{path}: not a device_op table")
            found = []
            for row in reader:
                for key in COLUMNS[4:]:
                    try:
                        row[key] = float(row[key])
                    except (TypeError, ValueError):
                        raise OperatingPointError(f"{path}: bad {key} in "
                                                  f"{row.get('device')}") from None
                found.append(row)
    except FileNotFoundError:
        raise OperatingPointError(f"{path}: file not found") from None
    if not found:
        raise OperatingPointError(f"{path}: no rows")
    return found


def table_gm_id(row, folder):
    """gm/ID of the kit's table at the device's own length, density and
    nearest table V_DS, at tt and 27 C, or None outside the table."""
    try:
        length = gmid.nearest_length(row["model"], row["l"])
        table = gmid.read_csv(os.path.join(folder, gmid.table_name(row["model"], length, "tt")))
        return gmid.gm_id_at(table, row["id_w"], gmid.nearest_drain(row["vds"]))
    except MeasureError:
        return None


def region(row):
    if row["margin"] < 0:
        return "triode"
    if row["gm_id"] > 20:
        return "weak"
    if row["gm_id"] > 10:
        return "moderate"
    return "strong"


def report(folder, pattern, tables):
    """Text table of the devices whose path matches pattern, from every
    device_op.csv under folder."""
    paths = sorted(glob.glob(os.path.join(folder, "**", RESULTS), recursive=True))
    if not paths:
        raise OperatingPointError(f"no {RESULTS} under {folder}")
    match = re.compile(pattern)
    lines = [f"{'corner':<8} {'x':<6} {'device':<26} {'model':<12} {'l':>5} "
             f"{'I_D uA':>8} {'gm/ID':>6} {'table':>6} {'V_GS':>6} {'V_DS':>6} "
             f"{'V_ov':>6} {'V_DSAT':>6} {'margin':>7} {'gm/gds':>7} region"]
    for path in paths:
        for row in read_results(path):
            if not match.search(row["device"]):
                continue
            looked_up = table_gm_id(row, tables) if row["corner"] == "tt" else None
            lines.append(
                f"{row['corner']:<8} {row['point']:<6} {row['device'][5:]:<26} "
                f"{row['model'][14:]:<12} {row['l']:>5g} {row['id'] * 1e6:>8.3f} "
                f"{row['gm_id']:>6.2f} "
                f"{(f'{looked_up:.2f}' if looked_up is not None else '-'):>6} "
                f"{row['vgs']:>6.3f} {row['vds']:>6.3f} {row['vgs'] - row['vth']:>6.3f} "
                f"{row['vdsat']:>6.3f} "
                f"{row['margin']:>7.3f} {row['gm_gds']:>7.1f} {region(row)}")
    return "\n".join(lines)


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise OperatingPointError(f"{name} is not set")
    return value


def bench():
    folder = environment("SIGNOFF_DIR")
    header = os.path.abspath(environment("SIGNOFF_HEADER"))
    cells = os.path.abspath(environment("SIGNOFF_NETLIST"))
    corner = environment("SIGNOFF_CORNER")
    for path in (header, cells):
        if not os.path.isfile(path):
            raise OperatingPointError(f"{path}: file not found")

    found = subcircuits(logical_lines(cells) + logical_lines(HARNESS))
    listed = devices(found)
    simulate(folder, deck_text(header, cells, listed))
    results = rows(folder, listed, corner)
    write_results(os.path.join(folder, RESULTS), results)

    print(f"devices = {len(listed)}")
    for label, _ in POINTS:
        analog = [row for row in results if row["point"] == label and row["l"] > 0.15]
        print(f"triode_{label} = {sum(row['margin'] < 0 for row in analog)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Without arguments, the device_op bench under signoff sim. "
                    "With 'report', a table of the devices from its results.")
    parser.add_argument("action", nargs="?", choices=["report"])
    parser.add_argument("folder", nargs="?", help="folder of the bench's runs")
    parser.add_argument("--match", default=".", help="regular expression on the device path")
    parser.add_argument("--gmid", default=os.path.join(ROOT, "build", "gmid"),
                        help="folder of the gm/ID tables")
    arguments = parser.parse_args(argv)

    try:
        if arguments.action == "report":
            if not arguments.folder:
                raise OperatingPointError("report needs the folder of the runs")
            print(report(arguments.folder, arguments.match, arguments.gmid))
            return 0
        return bench()
    except (OperatingPointError, MeasureError, OSError) as error:
        print(f"device_op: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

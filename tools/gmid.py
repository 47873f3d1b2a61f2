#!/usr/bin/env python3
# --------------------------------------------------------------------------
# gmid.py   gm/ID tables of the SKY130 core devices
# --------------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, read_table            # noqa: E402

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/combined/sky130.lib.spice")

# every length that netlist/ draws, so a device is read at its own length
DEVICES = {
    "sky130_fd_pr__nfet_01v8":     (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 6.0, 8.0, 12.0, 20.0),
    "sky130_fd_pr__pfet_01v8":     (0.15, 0.5, 1.0, 2.0, 4.0, 6.0, 8.0, 20.0),
    "sky130_fd_pr__nfet_01v8_lvt": (0.35, 0.5, 1.0, 4.0, 8.0),
    "sky130_fd_pr__pfet_01v8_lvt": (0.5, 1.0, 16.0),
}
CORNERS  = ("tt", "ss", "ff")
DRAIN_V  = (0.3, 0.9)
WIDTH    = 10.0
GATE_MAX = 1.8
GATE_STEP = 0.005
TEMP     = 27
COLUMNS  = ("vds", "vgs", "id_a", "gm_id", "id_w", "ft_hz", "gds_s")
PARAMETERS = ("gm", "gds", "id", "cgg")


def is_pmos(device):
    return "pfet" in device


def instance(length_index, drain_index):
    return f"xm_{length_index}_{drain_index}"


def vector(name, length_index, drain_index):
    return f"{name}_{length_index}_{drain_index}"


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def deck_text(device, corner, lengths):
    """One deck per device and corner, with one instance per length and
    drain voltage on a shared gate. A PMOS is swept with its source and
    bulk at ground and negative gate and drain voltages."""
    sign = -1.0 if is_pmos(device) else 1.0
    drain_diffusion = WIDTH * 0.29
    drain_perimeter = 2 * (WIDTH + 0.29)

    lines = [
        f"gm/ID sweep of {device} at {corner}",
        f".lib {LIBRARY} {corner}",
        f".temp {TEMP}",
        "",
        "vg g 0 0",
    ]
    for drain_index, drain in enumerate(DRAIN_V):
        lines.append(f"vd_{drain_index} d_{drain_index} 0 {sign * drain:g}")
    for length_index, length in enumerate(lengths):
        for drain_index in range(len(DRAIN_V)):
            lines.append(
                f"{instance(length_index, drain_index)} d_{drain_index} g 0 0 {device} "
                f"w={WIDTH:g} l={length:g} ad={drain_diffusion:g} as={drain_diffusion:g} "
                f"pd={drain_perimeter:g} ps={drain_perimeter:g}")

    saves, lets, names = [], [], []
    for length_index in range(len(lengths)):
        for drain_index in range(len(DRAIN_V)):
            model = f"@m.{instance(length_index, drain_index)}.m{device}"
            for parameter in PARAMETERS:
                saves.append(f"{model}[{parameter}]")
                name = vector(parameter, length_index, drain_index)
                lets.append(f"let {name} = {model}[{parameter}]")
                names.append(name)

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"dc vg 0 {sign * GATE_MAX:g} {sign * GATE_STEP:g}",
        *lets,
        f"wrdata {data_name(device, corner)} " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def data_name(device, corner):
    return f"{device}_{corner}.dat"


def table_name(device, length, corner):
    return f"{device}_{length:g}_{corner}.csv"


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

def device_tables(path, lengths):
    """Per length, an array of rows (COLUMNS) from one sweep's data file.

    PMOS values are magnitudes. Rows where the drain current is not
    positive are dropped, because gm/ID has no meaning there.
    """
    names = [vector(parameter, length_index, drain_index)
             for length_index in range(len(lengths))
             for drain_index in range(len(DRAIN_V))
             for parameter in PARAMETERS]
    table = read_table(path, ["v-sweep"] + names, min_rows=10)
    gate = np.abs(table["v-sweep"])

    tables = {}
    for length_index, length in enumerate(lengths):
        blocks = []
        for drain_index, drain in enumerate(DRAIN_V):
            def column(parameter):
                return np.abs(table[vector(parameter, length_index, drain_index)])
            drain_current = column("id")
            transconductance = column("gm")
            keep = drain_current > 0
            rows = np.column_stack([
                np.full(keep.sum(), drain),
                gate[keep],
                drain_current[keep],
                transconductance[keep] / drain_current[keep],
                drain_current[keep] / WIDTH,
                transconductance[keep] / (2 * math.pi * column("cgg")[keep]),
                column("gds")[keep],
            ])
            if len(rows) == 0:
                raise MeasureError(f"{path}: empty table for L = {length:g}, "
                                   f"V_DS = {drain:g}")
            blocks.append(rows)
        tables[length] = np.vstack(blocks)
    return tables


def write_csv(path, rows):
    with open(path, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6e}" for value in row) + "\n")


def read_csv(path):
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def falling_part(table, drain):
    """gm/ID and id_w at V_DS = drain from the peak of gm/ID up."""
    rows = np.isclose(table["vds"], drain)
    if rows.sum() < 2:
        raise MeasureError(f"no rows at V_DS = {drain:g} in the table")
    ratio = table["gm_id"][rows]
    density = table["id_w"][rows]
    peak = int(np.argmax(ratio))
    return ratio[peak:], density[peak:]


def density_at(table, gm_id, drain):
    """id_w where gm/ID equals gm_id at V_DS = drain, interpolated in log
    id_w over the falling part of the curve."""
    ratio, density = falling_part(table, drain)
    if not ratio[-1] <= gm_id <= ratio[0]:
        raise MeasureError(f"gm/ID = {gm_id:g} lies outside the table")
    return float(np.exp(np.interp(gm_id, ratio[::-1], np.log(density[::-1]))))


def gm_id_at(table, density, drain):
    """gm/ID at current density id_w (A/um) and V_DS = drain, interpolated
    in log id_w over the falling part of the curve."""
    ratio, densities = falling_part(table, drain)
    if not density > 0 or not densities[0] <= density <= densities[-1]:
        raise MeasureError(f"id_w = {density:g} A/um lies outside the table")
    return float(np.interp(np.log(density), np.log(densities), ratio))


def nearest_drain(vds):
    """The table's V_DS closest to a device's own."""
    return min(DRAIN_V, key=lambda drain: abs(drain - abs(vds)))


def nearest_length(device, length):
    """The table's length for a drawn one, which must be in DEVICES."""
    for table_length in DEVICES.get(device, ()):
        if math.isclose(table_length, length, rel_tol=1e-6):
            return table_length
    raise MeasureError(f"no table of {device} at L = {length:g}")


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def run_sweep(folder, device, corner):
    lengths = DEVICES[device]
    stem = f"{device}_{corner}"
    deck = os.path.join(folder, stem + ".sp")
    log = os.path.join(folder, stem + ".log")
    data = os.path.join(folder, data_name(device, corner))
    with open(deck, "w") as handle:
        handle.write(deck_text(device, corner, lengths))
    if os.path.exists(data):
        os.remove(data)

    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck} (exit {result.returncode}, see {log})")

    written = []
    for length, rows in device_tables(data, lengths).items():
        path = os.path.join(folder, table_name(device, length, corner))
        write_csv(path, rows)
        written.append(path)
    return written


def summary(folder, corner="tt"):
    lines = ["device                    L     V_DS   id_w at gm/ID = 10, 15, 20 (A/um)"]
    for device in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
        for length in (0.5, 1.0):
            table = read_csv(os.path.join(folder, table_name(device, length, corner)))
            for drain in DRAIN_V:
                densities = [density_at(table, target, drain) for target in (10, 15, 20)]
                lines.append(f"{device:<25} {length:<5g} {drain:<6g} "
                             + "  ".join(f"{value:.3e}" for value in densities))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write gm/ID tables into build/gmid.")
    parser.add_argument("--quick", action="store_true", help="tt corner only")
    parser.add_argument("--device", choices=sorted(DEVICES), action="append")
    parser.add_argument("--corner", choices=CORNERS, action="append")
    parser.add_argument("--jobs", type=int, default=2, choices=range(1, 5))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "gmid"))
    parser.add_argument("--summary", action="store_true",
                        help="print the current densities of the tt tables")
    arguments = parser.parse_args(argv)

    devices = arguments.device or list(DEVICES)
    corners = arguments.corner or (["tt"] if arguments.quick else list(CORNERS))
    os.makedirs(arguments.out, exist_ok=True)

    failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        jobs = {pool.submit(run_sweep, arguments.out, device, corner): (device, corner)
                for device in devices for corner in corners}
        for job in concurrent.futures.as_completed(jobs):
            device, corner = jobs[job]
            try:
                for path in job.result():
                    print(f"wrote {os.path.relpath(path)}")
            except (MeasureError, OSError) as error:
                print(f"gmid {device} {corner}: {error}", file=sys.stderr)
                failures += 1
    if failures:
        return 1

    if arguments.summary:
        try:
            print(summary(arguments.out))
        except (MeasureError, OSError) as error:
            print(f"gmid summary: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

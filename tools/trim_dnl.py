#!/usr/bin/env python3
# --------------------------------------------------------------------------
# trim_dnl.py   Largest one-code gain step of the replica trims
# --------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, ROOT)

import measure                                          # noqa: E402
from loopgain import log_errors                         # noqa: E402
from measure import MeasureError, read_table            # noqa: E402
from model import gain                                  # noqa: E402
from model.gain import ModelError                       # noqa: E402

HARNESS   = os.path.join(ROOT, "bench", "chain.inc")
CENTRE    = 512
TOP_CODE  = 1023
SPAN      = 32
FREQUENCY = 5e6
TRIMS     = ("in", "out")
NAMES     = {"in": "input", "out": "output"}
CONTROL   = {"in": 1.0, "out": 0.0}
SPLIT     = {"in": gain.TRIM_SPLIT_IN, "out": gain.TRIM_SPLIT_OUT}

# Unit current and units of the ref and refu lines, as the top level feeds
# the two DACs.
UNITS      = {"in": (14e-9, 6e-9), "out": (24e-9, 48e-9)}
REF_UNITS  = {"in": (96, 480), "out": (128, 128)}
HOLD       = 1.25

# The test program's mark of the servo's upper clamp at x = 1, where the
# gain stops following the input trim, and its lift of the input code.
# The fine window stops after two lifts, at codes 288 to 352, because a
# third would leave the fine part.
CLAMPED    = 50.5
LIFT       = 96
LIFTS      = (CENTRE - SPAN - SPLIT["in"]) // LIFT

# The coarse part of the input trim is read near its top, where its codes
# move the gain most.
COARSE     = 192

# Codes read directly besides the probes, against which the composed
# currents are checked: the carries below each split and each segment, the
# top code and a spread of others. The composition holds because the
# outputs are held.
CHECKS     = (95, 127, 255, 341, 383, 479, 511, 639, 682, 767, 900, 1023)
CHECK_LSB  = 0.01

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class DnlError(Exception):
    pass


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def harness():
    """bench/chain.inc with its includes made absolute."""
    try:
        with open(HARNESS) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise DnlError(f"{HARNESS}: file not found") from None
    text = []
    for line in lines:
        match = INCLUDE.match(line)
        text.append(f".include {os.path.join(ROOT, match.group(1))}" if match else line)
    return text


def deck(title, header, cells, circuit, control):
    lines = [title, f".include {header}", f".include {cells}", "", *circuit, "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain_deck(header, cells):
    """Chain gain at windows of three codes SPAN apart, the input trim at
    x = 1 and the output trim at x = 0, the other trim at the centre. The
    output trim has one window about the centre. The input trim has one in
    its fine part, which starts at the centre and moves down by LIFT codes
    while its top reading sits on the servo's clamp, at most LIFTS times, as
    the test program's search does, and one about COARSE in its coarse
    part."""
    control = ["let in_code     = vector(3)",
               "let out_code    = vector(3)",
               "let coarse_code = vector(3)",
               "let in_db       = vector(3)",
               "let out_db      = vector(3)",
               "let coarse_db   = vector(3)",
               "let in_x        = vector(3)",
               "let out_x       = vector(3)",
               "let coarse_x    = vector(3)",
               "let lifts       = 0",
               f"let middle = {CENTRE}",
               "",
               "* output trim about the centre at x = 0",
               "* Every reset puts vctrl back to the harness's value, so it is set",
               "* after each one and read back beside the gain."]
    for k in range(3):
        code = CENTRE + (k - 1) * SPAN
        control += [f"let out_code[{k}] = {code}",
                    f"alterparam trim_in  = {CENTRE}",
                    f"alterparam trim_out = {code}",
                    "reset",
                    f"alter vctrl dc = {CONTROL['out']:g}",
                    f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    f"let out_db[{k}] = db(v(outp) - v(outn))",
                    f"let out_x[{k}] = @vctrl[dc]"]
    control += ["",
                "* input trim at x = 1, its fine window off the clamp",
                f"alterparam trim_out = {CENTRE}",
                "while 1",
                "  let now_code = middle + " + str(SPAN),
                "  alterparam trim_in = $&now_code",
                "  reset",
                f"  alter vctrl dc = {CONTROL['in']:g}",
                f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                "  let in_db[2] = db(v(outp) - v(outn))",
                "  let in_x[2] = @vctrl[dc]",
                f"  if in_db[2] < {CLAMPED}",
                "    break",
                "  end",
                f"  if lifts > {LIFTS - 1}",
                "    break",
                "  end",
                "  let lifts = lifts + 1",
                f"  let middle = middle - {LIFT}",
                "end"]
    for k in (0, 1):
        control += [f"let now_code = middle + {(k - 1) * SPAN}",
                    "alterparam trim_in = $&now_code",
                    "reset",
                    f"alter vctrl dc = {CONTROL['in']:g}",
                    f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    f"let in_db[{k}] = db(v(outp) - v(outn))",
                    f"let in_x[{k}] = @vctrl[dc]"]
    control += [f"let in_code[{k}] = middle + {(k - 1) * SPAN}" for k in range(3)]

    control += ["", "* input trim at x = 1 in its coarse part"]
    for k in range(3):
        code = COARSE + (k - 1) * SPAN
        control += [f"let coarse_code[{k}] = {code}",
                    f"alterparam trim_in = {code}",
                    "reset",
                    f"alter vctrl dc = {CONTROL['in']:g}",
                    f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    f"let coarse_db[{k}] = db(v(outp) - v(outn))",
                    f"let coarse_x[{k}] = @vctrl[dc]"]
    control += ["",
                "setplot new",
                "let code_in      = const.in_code",
                "let in_read      = const.in_db",
                "let in_vctrl     = const.in_x",
                "let code_out     = const.out_code",
                "let out_read     = const.out_db",
                "let out_vctrl    = const.out_x",
                "let code_coarse  = const.coarse_code",
                "let coarse_read  = const.coarse_db",
                "let coarse_vctrl = const.coarse_x",
                "setscale code_in",
                "wrdata trim_dnl_gain.dat in_read in_vctrl code_out out_read out_vctrl "
                "code_coarse coarse_read coarse_vctrl"]
    return deck("doogain trim step: chain gain about the centre codes", header, cells,
                harness(), control)


def dac_codes():
    return list(gain.trim_probe_codes()) + list(CHECKS)


def dac_deck(header, cells):
    """Both trim DACs with their outputs held at the nominal vcm, read at
    every probe and check code."""
    circuit = ["vdd   vdd  0 {vdd}",
               f"vhold hold 0 {HOLD}",
               ""]
    for trim in TRIMS:
        unit, unit_upper = UNITS[trim]
        units, units_upper = REF_UNITS[trim]
        circuit += [f"* {NAMES[trim]} trim, {1e9 * unit:g} nA a unit on ref and "
                    f"{1e9 * unit_upper:g} nA on refu",
                    f"iref_{trim}  {trim}_ref  0 {units * unit:.6g}",
                    f"irefu_{trim} {trim}_refu 0 {units_upper * unit_upper:.6g}",
                    f"vp_{trim}    {trim}_p hold 0",
                    f"vn_{trim}    {trim}_n hold 0",
                    f"xdac_{trim}  vdd 0 {trim}_ref {trim}_refu {trim}_p {trim}_n "
                    + " ".join(f"c{k}" for k in range(gain.TRIM_BITS)) + f" trim_dac_{trim}",
                    ""]
    circuit += ["* code pins, vdd when set"]
    circuit += [f"ec{k}   c{k}  0 vdd 0 0" for k in range(gain.TRIM_BITS)]

    codes = dac_codes()
    control = [f"let code     = vector({len(codes)})",
               f"let in_diff  = vector({len(codes)})",
               f"let out_diff = vector({len(codes)})"]
    for k, code in enumerate(codes):
        control += [f"let code[{k}] = {code}"]
        control += [f"alter ec{bit} gain = {value}"
                    for bit, value in enumerate(gain.trim_bits(code))]
        control += ["op",
                    f"let in_diff[{k}]  = i(vp_in) - i(vn_in)",
                    f"let out_diff[{k}] = i(vp_out) - i(vn_out)"]
    control += ["setplot new",
                "let code_read = const.code",
                "let in_read   = const.in_diff",
                "let out_read  = const.out_diff",
                "setscale code_read",
                "wrdata trim_dnl_dac.dat in_read out_read"]
    return deck("doogain trim step: both DACs at the probe codes", header, cells, circuit,
                control)


def compose(codes, currents, split):
    """Every code's current from those at the probe codes: its segment level
    plus the steps of its set low bits, read from code 0 below the split and
    from the split above it."""
    read = dict(zip((int(code) for code in codes), currents))
    missing = [code for code in gain.trim_probe_codes() if code not in read]
    if missing:
        raise DnlError(f"no DAC current at codes {missing}")
    segment = 2 ** gain.TRIM_LOW_BITS
    levels = np.array([read[segment * m]
                       for m in range(2 ** (gain.TRIM_BITS - gain.TRIM_LOW_BITS))])
    steps_low = np.array([read[2 ** k] - read[0] for k in range(gain.TRIM_LOW_BITS)])
    steps_high = np.array([read[split + 2 ** k] - read[split]
                           for k in range(gain.TRIM_LOW_BITS)])
    return np.array([gain.dac_current(code, levels, steps_low, steps_high, split)
                     for code in range(TOP_CODE + 1)])


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def simulate(folder, name, text):
    """Run one deck in batch mode and fail on its exit code or log."""
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(text)
    began = time.monotonic()
    with open(log, "w") as handle:
        code = subprocess.call(["ngspice", "-b", path], cwd=folder, stdout=handle,
                               stderr=subprocess.STDOUT)
    with open(log) as handle:
        errors = log_errors(handle.read())
    if code != 0 or errors:
        first = errors[0].strip() if errors else f"exit code {code}"
        raise DnlError(f"ngspice failed on {path}: {first} (see {log})")
    print(f"{name}: {time.monotonic() - began:.1f} s", file=sys.stderr)


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

WINDOWS      = {"in":     ("code_in", "in_read", "in_vctrl"),
                "out":    ("code_out", "out_read", "out_vctrl"),
                "coarse": ("code_coarse", "coarse_read", "coarse_vctrl")}
WINDOW_NAMES = {"in":     "input trim's fine window",
                "out":    "output trim's window",
                "coarse": "input trim's coarse window"}


def window_slopes(chain, window):
    """The middle of one window of chain readings and the chain's dB per code
    below and above it."""
    column_code, column_read, column_vctrl = WINDOWS[window]
    name = WINDOW_NAMES[window]
    codes, read = chain[column_code], chain[column_read]
    control = CONTROL["out" if window == "out" else "in"]
    if not np.allclose(chain[column_vctrl], control, atol=1e-9):
        raise MeasureError(f"{name}: read at vctrl {chain[column_vctrl].tolist()}, "
                           f"not {control:g} V")
    if np.any(read > CLAMPED):
        raise DnlError(f"{name}: the chain sits on the servo's clamp at codes "
                       f"{codes.tolist()} ({read.max():.2f} dB), so it gives no dB per code")

    middle = codes[1]
    lift = CENTRE - middle
    if window == "out" and lift:
        raise MeasureError(f"{name} is not about the centre code")
    if window == "coarse" and middle != COARSE:
        raise MeasureError(f"{name} is not about code {COARSE}")
    if window == "in" and (lift < 0 or lift % LIFT or lift > LIFT * LIFTS):
        raise MeasureError(f"{name} about code {middle:g} is not a lift of the centre")

    low, high = measure.slope_per_code(codes, read, middle)
    if not (low > 0 and high > 0):
        raise MeasureError(f"{name}: a higher code does not raise the chain gain "
                           f"({low:.4g} and {high:.4g} dB a code)")
    return middle, low, high


def figures(folder):
    """step_db, the larger of both trims' largest step in dB, and its parts."""
    chain = read_table(os.path.join(folder, "trim_dnl_gain.dat"),
                       [column for window in WINDOWS.values() for column in window],
                       min_rows=3)
    codes = dac_codes()
    dac = read_table(os.path.join(folder, "trim_dnl_dac.dat"),
                     ["code_read", "in_read", "out_read"], min_rows=len(codes))
    if len(chain["code_in"]) != 3:
        raise MeasureError(f"trim_dnl_gain.dat: {len(chain['code_in'])} rows, 3 expected")
    if not np.array_equal(dac["code_read"], codes):
        raise MeasureError("trim_dnl_dac.dat: the codes are not those of the deck")

    # dB per code of each part
    # The output trim's split is the centre, so its window gives one slope
    # to each part. The input trim's parts each take the larger slope of
    # their own window.
    middle, low, high = window_slopes(chain, "out")
    slopes = {"out": (low, high, middle)}
    middle, *fine = window_slopes(chain, "in")
    _, *coarse = window_slopes(chain, "coarse")
    slopes["in"] = (max(coarse), max(fine), middle)

    found = {}
    for trim in TRIMS:
        low, high, middle = slopes[trim]
        split = SPLIT[trim]
        current = compose(dac["code_read"], dac[f"{trim}_read"], split)
        steps, upper = measure.dac_steps(np.arange(TOP_CODE + 1), current, split)

        # composed against read at the check codes, in LSB of each part
        lsb = np.array([(current[split] - current[0]) / split,
                        (current[TOP_CODE] - current[split]) / (TOP_CODE - split)])
        check = max(abs(current[code] - value) / lsb[int(code >= split)]
                    for code, value in zip(codes, dac[f"{trim}_read"]) if code in CHECKS)
        if check > CHECK_LSB:
            raise DnlError(f"{NAMES[trim]} trim: a check code is {check:.3g} LSB off its "
                           "composed current, so the DAC is not the sum of its sources")

        step_db = np.abs(steps) * np.where(upper, high, low)
        found[f"{trim}_step_db"] = measure.largest_step_db(steps, upper, low, high)
        found[f"{trim}_step_low_db"] = float(np.max(step_db[~upper]))
        found[f"{trim}_step_high_db"] = float(np.max(step_db[upper]))
        found[f"{trim}_worst_code"] = float(np.argmax(step_db))
        found[f"{trim}_step_lsb"] = float(np.max(steps))
        found[f"{trim}_least_lsb"] = float(np.min(steps))
        found[f"{trim}_db_per_code_low"] = low
        found[f"{trim}_db_per_code_high"] = high
        found[f"{trim}_check_lsb"] = check
        found[f"{trim}_window_code"] = float(middle)
    step = max(found["in_step_db"], found["out_step_db"])
    return [("step_db", step)] + list(found.items())


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DnlError(f"{name} is not set")
    return value


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        header = os.path.abspath(environment("SIGNOFF_HEADER"))
        cells = os.path.abspath(environment("SIGNOFF_NETLIST"))
        for path in (header, cells):
            if not os.path.isfile(path):
                raise DnlError(f"{path}: file not found")
        simulate(folder, "chain", chain_deck(header, cells))
        simulate(folder, "dac", dac_deck(header, cells))
        values = figures(folder)
    except (DnlError, MeasureError, ModelError, OSError) as error:
        print(f"trim_dnl: {error}", file=sys.stderr)
        return 1

    for name, value in values:
        if not np.isfinite(value):
            print(f"trim_dnl: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

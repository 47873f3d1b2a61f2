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

# Unit current of each half and the 256 units of each reference line, as
# the top level feeds the two DACs.
UNITS      = {"in": (6e-9, 6e-9), "out": (12e-9, 24e-9)}
REF_UNITS  = 256
HOLD       = 1.25

# Codes read directly besides the probes, against which the composed
# currents are checked: the carries about the centre, the top code and a
# spread of others. The composition holds because the outputs are held.
# The test program's mark of the servo's upper clamp at x = 1, where the
# gain stops following the input trim, and its lift of the input code.
CLAMPED    = 50.5
LIFT       = 96
LIFTS      = 4

CHECKS     = (95, 255, 341, 479, 511, 543, 682, 767, 900, 1023)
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
    """Chain gain at a window of three codes SPAN apart for each trim, the
    input trim at x = 1 and the output trim at x = 0, the other trim at the
    centre. The input window starts at the centre and moves down by LIFT
    codes while its top reading sits on the servo's clamp, at most LIFTS
    times, as the test program's search does."""
    control = ["let in_code  = vector(3)",
               "let out_code = vector(3)",
               "let in_db    = vector(3)",
               "let out_db   = vector(3)",
               "let lifts    = 0",
               "let in_x     = vector(3)",
               "let out_x    = vector(3)",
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
                "* input trim at x = 1, its window off the clamp",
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
    control += ["setplot new",
                "let code_in   = const.in_code",
                "let in_read   = const.in_db",
                "let code_out  = const.out_code",
                "let out_read  = const.out_db",
                "let in_vctrl  = const.in_x",
                "let out_vctrl = const.out_x",
                "setscale code_in",
                "wrdata trim_dnl_gain.dat in_read in_vctrl code_out out_read out_vctrl"]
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
        low, high = UNITS[trim]
        circuit += [f"* {NAMES[trim]} trim, {1e9 * low:g} nA and {1e9 * high:g} nA a unit",
                    f"iref_{trim}  {trim}_ref  0 {REF_UNITS * low:.6g}",
                    f"irefu_{trim} {trim}_refu 0 {REF_UNITS * high:.6g}",
                    f"vp_{trim}    {trim}_p hold 0",
                    f"vn_{trim}    {trim}_n hold 0",
                    f"xdac_{trim}  vdd 0 {trim}_ref {trim}_refu {trim}_p {trim}_n "
                    + " ".join(f"c{k}" for k in range(gain.TRIM_BITS)) + " trim_dac",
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


def compose(codes, currents):
    """Every code's current from those at the probe codes: its segment level
    plus the steps of its set low bits in its own half."""
    read = dict(zip((int(code) for code in codes), currents))
    missing = [code for code in gain.trim_probe_codes() if code not in read]
    if missing:
        raise DnlError(f"no DAC current at codes {missing}")
    segment = 2 ** gain.TRIM_LOW_BITS
    levels = np.array([read[segment * m]
                       for m in range(2 ** (gain.TRIM_BITS - gain.TRIM_LOW_BITS))])
    steps_low = np.array([read[2 ** k] - read[0] for k in range(gain.TRIM_LOW_BITS)])
    steps_high = np.array([read[CENTRE + 2 ** k] - read[CENTRE]
                           for k in range(gain.TRIM_LOW_BITS)])
    return np.array([gain.dac_current(code, levels, steps_low, steps_high)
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

def figures(folder):
    """step_db, the larger of both trims' largest step in dB, and its parts."""
    chain = read_table(os.path.join(folder, "trim_dnl_gain.dat"),
                       ["code_in", "in_read", "in_vctrl", "code_out", "out_read", "out_vctrl"],
                       min_rows=3)
    codes = dac_codes()
    dac = read_table(os.path.join(folder, "trim_dnl_dac.dat"),
                     ["code_read", "in_read", "out_read"], min_rows=len(codes))
    if len(chain["code_in"]) != 3:
        raise MeasureError(f"trim_dnl_gain.dat: {len(chain['code_in'])} rows, 3 expected")
    if not np.array_equal(dac["code_read"], codes):
        raise MeasureError("trim_dnl_dac.dat: the codes are not those of the deck")

    found = {}
    for trim in TRIMS:
        window = chain[f"code_{trim}"]
        read = chain[f"{trim}_read"]
        if not np.allclose(chain[f"{trim}_vctrl"], CONTROL[trim], atol=1e-9):
            raise MeasureError(f"{NAMES[trim]} trim: read at vctrl "
                               f"{chain[trim + '_vctrl'].tolist()}, not {CONTROL[trim]:g} V")
        if np.any(read > CLAMPED):
            raise DnlError(f"{NAMES[trim]} trim: the chain sits on the servo's clamp at "
                           f"codes {window.tolist()} ({read.max():.2f} dB), so it gives no "
                           "dB per code")
        middle = window[1]
        lift = CENTRE - middle
        if trim == "out" and lift:
            raise MeasureError("the output trim's window is not about the centre code")
        if lift < 0 or lift % LIFT or lift > LIFT * LIFTS:
            raise MeasureError(f"{NAMES[trim]} trim: window about code {middle:g} is not "
                               "a lift of the centre")
        low, high = measure.slope_per_code(window, read, middle)

        # A lifted window lies below the centre and holds both of its
        # slopes, so both halves of the DAC take the larger.
        if lift:
            low = high = max(low, high)
        if not (low > 0 and high > 0):
            raise MeasureError(f"{NAMES[trim]} trim: a higher code does not raise the chain "
                               f"gain ({low:.4g} and {high:.4g} dB a code)")
        current = compose(dac["code_read"], dac[f"{trim}_read"])
        steps, upper = measure.dac_steps(np.arange(TOP_CODE + 1), current, CENTRE)

        # composed against read at the check codes, in LSB of each half
        lsb = np.array([(current[CENTRE] - current[0]) / CENTRE,
                        (current[TOP_CODE] - current[CENTRE]) / (TOP_CODE - CENTRE)])
        check = max(abs(current[code] - read) / lsb[int(code >= CENTRE)]
                    for code, read in zip(codes, dac[f"{trim}_read"]) if code in CHECKS)
        if check > CHECK_LSB:
            raise DnlError(f"{NAMES[trim]} trim: a check code is {check:.3g} LSB off its "
                           "composed current, so the DAC is not the sum of its sources")

        in_db = np.abs(steps) * np.where(upper, high, low)
        found[f"{trim}_step_db"] = measure.largest_step_db(steps, upper, low, high)
        found[f"{trim}_worst_code"] = float(np.argmax(in_db))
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

#!/usr/bin/env python3
# --------------------------------------------------------------------------
# bench.py   Block simulations of the gain model against the chain
# --------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, ROOT)

import measure                                          # noqa: E402
from loopgain import log_errors                         # noqa: E402
from measure import MeasureError, read_table            # noqa: E402
from model import gain                                  # noqa: E402
from model.gain import ModelError                       # noqa: E402

POINTS          = 9
FREQUENCY       = 5e6
VREF            = 1.0
SOURCE_OHM      = 200.0
VGAIN_STEP      = 0.02
FEED_TEST       = 1e-6
DAC_SENSES      = ("tip", "tin", "top", "ton")
DAC_SPLITS      = {"tip": gain.TRIM_SPLIT_IN, "tin": gain.TRIM_SPLIT_IN,
                   "top": gain.TRIM_SPLIT_OUT, "ton": gain.TRIM_SPLIT_OUT}
DAC_LEAK        = 0.01
TRIM_REFERENCES = ("xtrd", "xtri", "xtriu", "xtro", "xtrou")
STAGE_NAMES     = ("stage1_db", "stage2_db", "stage3_db")
TOP             = os.path.join(ROOT, "netlist", "doogain.spice")

INCLUDE    = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


@dataclass
class Run:
    name: str
    deck: str
    log: object
    process: subprocess.Popen
    began: float


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def start(folder, name, text):
    """Write one deck and start ngspice on it in batch mode."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = open(os.path.join(folder, f"{name}.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    return Run(name, deck, log, process, time.monotonic())


def finish(run):
    """Wait for a run and fail on its exit code or any error in its log."""
    code = run.process.wait()
    run.log.close()
    with open(run.log.name) as handle:
        errors = log_errors(handle.read())
    if code != 0 or errors:
        first = errors[0].strip() if errors else f"exit code {code}"
        raise BenchError(f"ngspice failed on {run.deck}: {first} (see {run.log.name})")
    print(f"{run.name}: {time.monotonic() - run.began:.1f} s", file=sys.stderr)


def stop(run):
    run.process.kill()
    run.process.wait()
    run.log.close()


def simulate(folder, name, text):
    finish(start(folder, name, text))


def table(folder, name, columns, rows=None):
    """A wrdata table with its columns, and exactly rows rows when given."""
    data = read_table(os.path.join(folder, name), columns, min_rows=1)
    count = len(next(iter(data.values())))
    if rows is not None and count != rows:
        raise BenchError(f"{name}: {count} rows, {rows} expected")
    return data


def values(folder, name, names):
    """name = value lines written by echo, each name exactly once."""
    path = os.path.join(folder, name)
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise BenchError(f"{path}: file not found") from None
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise BenchError(f"{path}: unparsable line '{line.strip()}'")
        if match.group(1) in found:
            raise BenchError(f"{path}: {match.group(1)} appears twice")
        found[match.group(1)] = float(match.group(2))
    for key in names:
        if key not in found:
            raise BenchError(f"{path}: no value for {key}")
        if not np.isfinite(found[key]):
            raise BenchError(f"{path}: {key} is not finite")
    return found


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def deck(title, setup, circuit, control):
    lines = [title, *setup, "", *circuit, "", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def setup(header, cells, *netlists):
    return [f".include {header}", f".include {cells}"] + \
           [f".include {os.path.join(ROOT, path)}" for path in netlists]


SUPPLY = ["vdd   vdd  0 {vdd}",
          f"vref  vref 0 {VREF}",
          "xbias vdd 0 vref vcm vbn vbp bias"]


def generator_deck(paths, points=POINTS, trim=False):
    """I_A and I_B at each control point into the servo's R_a and R_b, and the
    servo's balance with a linear stand-in for the replica. With trim, also
    the trim reference current, and the differential and common-mode
    resistance from each replica input that the input trim's currents see."""
    circuit = SUPPLY + [
        "vctrl vctrl 0 0",
        "xgen  vdd 0 vctrl vref vbn vbp ia_src ia_snk ib_src1 ib_src2 itrim expgen",
        "vtrim itrim 0 0.6",
        "",
        "* current sense",
        "vsa   ia_src  a_src  0",
        "vsn   a_snk   ia_snk 0",
        "vsb1  ib_src1 b_src1 0",
        "vsb2  ib_src2 b_src2 0",
        "",
        "* servo networks and amplifier",
        "xservo vdd 0 vbn vbp vcm a_src a_snk b_src1 b_src2 rep_inp rep_inn rep_outp rep_outn"
        " vgain servo",
        "",
        "* replica stand-in, its output rising 1 V/V with vgain as the cell's does",
        "brepn rep_outn 0 v = 2 * v(vcm) - v(b_src1)",
        "brepp rep_outp 0 v = v(rep_outn) + v(vgain) - 1.0 + v(push)",
        "vpush push 0 0"]
    control = [f"dc vctrl 0 {VREF} {VREF / (points - 1)}",
               "let i_a_src = i(vsa)",
               "let i_a_snk = i(vsn)",
               "let i_b1 = i(vsb1)",
               "let i_b2 = i(vsb2)",
               "let v_a = v(a_src) - v(a_snk)",
               "let v_b = v(b_src1) - v(rep_outn)",
               "let v_os = v(b_src1) - v(rep_outp)",
               "wrdata generator.dat i_a_src i_a_snk i_b1 i_b2 v_a v_b v_os",
               "",
               "* servo clamps, the stand-in pushed 1 V each way",
               "alter vpush dc = 1",
               "op",
               "let clamp = v(vgain)",
               'echo "clamp_low = $&clamp" > clamps.txt',
               "alter vpush dc = -1",
               "op",
               "let clamp = v(vgain)",
               'echo "clamp_high = $&clamp" >> clamps.txt']
    if trim:
        circuit += ["", "* input trim stand-in", "itp   0 rep_inp dc 0", "itn   0 rep_inn dc 0"]
        control += ["", "* replica input bare, then with the test current into each input",
                    "alter vpush dc = 0",
                    "op",
                    "let feed = v(rep_inp) - v(rep_inn)",
                    'echo "feed_zero = $&feed" > feeds.txt',
                    "let common = (v(rep_inp) + v(rep_inn)) / 2",
                    'echo "common_zero = $&common" > commons.txt',
                    "let current = i(vtrim)",
                    'echo "i_trim = $&current" > itrim.txt',
                    f"alter itp dc = {FEED_TEST:g}",
                    "op",
                    "let feed = v(rep_inp) - v(rep_inn)",
                    'echo "feed_p = $&feed" >> feeds.txt',
                    "let common = (v(rep_inp) + v(rep_inn)) / 2",
                    'echo "common_p = $&common" >> commons.txt',
                    "alter itp dc = 0",
                    f"alter itn dc = {FEED_TEST:g}",
                    "op",
                    "let feed = v(rep_inp) - v(rep_inn)",
                    'echo "feed_n = $&feed" >> feeds.txt',
                    "let common = (v(rep_inp) + v(rep_inn)) / 2",
                    'echo "common_n = $&common" >> commons.txt']
    return deck("doogain model: generator currents", setup(*paths, "netlist/expgen.spice"),
                circuit, control)


def replica_deck(paths, V_in, I_outp, I_outn, clamps, name="replica", V_cm=None):
    """The replica cell's large-signal gain against vgain at each input V_in,
    with I_outp and I_outn into its outputs, from clamp to clamp. V_cm, when
    given, moves the inputs' common mode off vcm at each point."""
    if V_cm is None:
        V_cm = np.zeros(len(V_in))
    low = VGAIN_STEP * (math.floor(clamps[0] / VGAIN_STEP) - 2)
    high = VGAIN_STEP * (math.ceil(clamps[1] / VGAIN_STEP) + 2)
    circuit = SUPPLY + [
        "vgain vgain 0 1.0",
        "vva   va    0 0.1",
        "vvc   vc    0 0",
        "brinp rep_inp 0 v = v(vcm) + v(vc) + v(va) / 2",
        "brinn rep_inn 0 v = v(vcm) + v(vc) - v(va) / 2",
        "xrep  vdd 0 vbn rep_inp rep_inn rep_outp rep_outn vgain vcm rep_mid rep_slw gain_cell",
        "xcmr  vdd 0 vbn vcm rep_mid rep_slw cm_slow",
        "ibp   0 rep_outp dc 10u",
        "ibn   0 rep_outn dc 10u"]
    control = []
    for k in range(len(V_in)):
        control += [f"alter vva dc = {V_in[k]:.9g}",
                    f"alter vvc dc = {V_cm[k]:.9g}",
                    f"alter ibp dc = {I_outp[k]:.9g}",
                    f"alter ibn dc = {I_outn[k]:.9g}",
                    f"dc vgain {low:.4f} {high:.4f} {VGAIN_STEP}",
                    f"let gain = (v(rep_outp) - v(rep_outn)) / {V_in[k]:.9g}",
                    f"wrdata {name}_{k}.dat gain",
                    "destroy all"]
    return deck("doogain model: replica gain", setup(*paths), circuit, control)


# Every stage is driven on its own, stage 1 through the 200 ohm source, and
# loaded as in the chain. The gain moves by about 0.08 dB per mV of input
# common mode, so stages 2 and 3 take theirs from the stage ahead, and the
# offset loop senses at the stage 3 output level. Its integrator sees no
# differential input, so it rests at its symmetric point as in the chain.
STAGES = [
    "vgain vgain 0 1.0",
    "ecm   cm    0 vcm 0 1",
    "",
    "* stage 1, source and two cells of load, offset loop injection",
    "v1p   sp1  cm  dc 0 ac 0.5",
    "v1n   cm   sn1 dc 0 ac 0.5",
    "r1p   sp1  i1p 100 noisy=0",
    "r1n   sn1  i1n 100 noisy=0",
    "x1    vdd 0 vbn i1p i1n s1p s1n vgain vcm m1 w1 gain_cell",
    "xc1   vdd 0 vbn vcm m1 w1 cm_slow",
    "x1la  vdd 0 vbn s1p s1n l1p l1n vgain vcm m1l w1l gain_cell",
    "x1lb  vdd 0 vbn s1p s1n l1p l1n vgain vcm m1l w1l gain_cell",
    "xc1l  vdd 0 vbn vcm m1l w1l cm_slow",
    "bsen1 sen1 0 v = (v(s3p) + v(s3n)) / 2",
    "xdc1  vdd 0 vbn vbp vcm sen1 sen1 s1p s1n dcoc",
    "c1p   s1p 0 20f",
    "c1n   s1n 0 20f",
    "c1lp  l1p 0 30f",
    "c1ln  l1n 0 30f",
    "",
    "* stage 2, four cells of load",
    "bcm2  cm2  0   v = (v(s1p) + v(s1n)) / 2",
    "v2p   i2p  cm2 dc 0 ac 0.5",
    "v2n   cm2  i2n dc 0 ac 0.5",
    "x2a   vdd 0 vbn i2p i2n s2p s2n vgain vcm m2 w2 gain_cell",
    "x2b   vdd 0 vbn i2p i2n s2p s2n vgain vcm m2 w2 gain_cell",
    "xc2   vdd 0 vbn vcm m2 w2 cm_slow",
    "x2la  vdd 0 vbn s2p s2n l2p l2n vgain vcm m2l w2l gain_cell",
    "x2lb  vdd 0 vbn s2p s2n l2p l2n vgain vcm m2l w2l gain_cell",
    "x2lc  vdd 0 vbn s2p s2n l2p l2n vgain vcm m2l w2l gain_cell",
    "x2ld  vdd 0 vbn s2p s2n l2p l2n vgain vcm m2l w2l gain_cell",
    "xc2l  vdd 0 vbn vcm m2l w2l cm_slow",
    "c2p   s2p 0 30f",
    "c2n   s2n 0 30f",
    "c2lp  l2p 0 40f",
    "c2ln  l2n 0 40f",
    "",
    "* stage 3, 0.5 pF a side and the offset loop's sense",
    "bcm3  cm3  0   v = (v(s2p) + v(s2n)) / 2",
    "v3p   i3p  cm3 dc 0 ac 0.5",
    "v3n   cm3  i3n dc 0 ac 0.5",
    "x3a   vdd 0 vbn i3p i3n s3p s3n vgain vcm m3 w3 gain_cell",
    "x3b   vdd 0 vbn i3p i3n s3p s3n vgain vcm m3 w3 gain_cell",
    "x3c   vdd 0 vbn i3p i3n s3p s3n vgain vcm m3 w3 gain_cell",
    "x3d   vdd 0 vbn i3p i3n s3p s3n vgain vcm m3 w3 gain_cell",
    "xc3   vdd 0 vbn vcm m3 w3 cm_slow",
    "ej3   j3  0 vcm 0 1",
    "xdc3  vdd 0 vbn vbp vcm s3p s3n j3 j3 dcoc",
    "c3p   s3p 0 540f",
    "c3n   s3n 0 540f",
    "",
    "* offset loop path, from the output level to a quiet stage 1",
    "r4p   cm   i4p 100 noisy=0",
    "r4n   cm   i4n 100 noisy=0",
    "x4    vdd 0 vbn i4p i4n s4p s4n vgain vcm m4 w4 gain_cell",
    "xc4   vdd 0 vbn vcm m4 w4 cm_slow",
    "x4la  vdd 0 vbn s4p s4n l4p l4n vgain vcm m4l w4l gain_cell",
    "x4lb  vdd 0 vbn s4p s4n l4p l4n vgain vcm m4l w4l gain_cell",
    "xc4l  vdd 0 vbn vcm m4l w4l cm_slow",
    "v4p   sen4p sen1 dc 0 ac 0.5",
    "v4n   sen1 sen4n dc 0 ac 0.5",
    "xdc4  vdd 0 vbn vbp vcm sen4p sen4n s4p s4n dcoc",
    "c4p   s4p 0 20f",
    "c4n   s4n 0 20f",
    "c4lp  l4p 0 30f",
    "c4ln  l4n 0 30f"]

STAGE_GAINS = ["let network_db = db(v(i1p) - v(i1n))",
               "let stage1_db = db((v(s1p) - v(s1n)) / (v(i1p) - v(i1n)))",
               "let stage2_db = db(v(s2p) - v(s2n))",
               "let stage3_db = db(v(s3p) - v(s3n))",
               "let loop_re = real(v(s4p) - v(s4n))",
               "let loop_im = imag(v(s4p) - v(s4n))"]


def stage_deck(paths, vgains, vgain_noise=None, name="stage"):
    """Gain sweep of the three stages against vgain, then each stage's input
    noise at vgain_noise when it is given."""
    control = []
    for j, vgain in enumerate(vgains):
        control += [f"alter vgain dc = {vgain:.6f}",
                    f"ac dec 20 {FREQUENCY / 10:g} {FREQUENCY * 1000:g}",
                    *STAGE_GAINS,
                    f"wrdata {name}_{j}.dat network_db stage1_db stage2_db stage3_db "
                    "loop_re loop_im",
                    "destroy all"]
    if vgain_noise is None:
        return deck("doogain model: stage gains", setup(*paths), SUPPLY + STAGES, control)

    control.append(f"alter vgain dc = {vgain_noise:.6f}")
    for stage, (output, source) in enumerate((("s1p, s1n", "v1p"), ("s2p, s2n", "v2p"),
                                              ("s3p, s3n", "v3p")), start=1):
        control += [f"noise v({output}) {source} lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    f"wrdata noise_{stage}.dat inoise_spectrum",
                    "destroy all"]
    return deck("doogain model: stage gains", setup(*paths), SUPPLY + STAGES, control)


def offset_deck(paths):
    """Operating point of the offset loop's integrator for its input offset."""
    circuit = SUPPLY + [
        "einj  inj 0 vcm 0 1",
        "xdcoc vdd 0 vbn vbp vcm vcm vcm inj inj dcoc",
        "vavtn avtn 0 {sw_mm_vth0_sky130_fd_pr__nfet_01v8 * mismatch_factor}",
        "vavtp avtp 0 {sw_mm_vth0_sky130_fd_pr__pfet_01v8 * mismatch_factor}"]
    control = ["op",
               "let gm_pair = @m.xdcoc.xm1.msky130_fd_pr__nfet_01v8[gm]",
               "let gm_load = @m.xdcoc.xm4.msky130_fd_pr__pfet_01v8[gm]",
               "let avt_n = v(avtn)",
               "let avt_p = v(avtp)",
               'echo "gm_pair = $&gm_pair" > offset.txt',
               'echo "gm_load = $&gm_load" >> offset.txt',
               'echo "avt_n = $&avt_n" >> offset.txt',
               'echo "avt_p = $&avt_p" >> offset.txt']
    return deck("doogain model: integrator operating point", setup(*paths), circuit,
                control)


def dac_deck(paths, references, I_trim):
    """Output currents of both trim DACs at every segment level and with each
    low bit alone above code 0 and above each split, every output held at
    vcm, the references fed with the generator's trim current I_trim."""
    bits = " ".join(f"b{k}" for k in range(gain.TRIM_BITS))
    circuit = SUPPLY + [
        "vvss  vss  0 0",
        "",
        "* references as in the top level",
        f"itref 0 itrim dc {I_trim:.9g}",
        *references,
        "",
        "* outputs held at vcm through current sense",
        "ehold hold 0 vcm 0 1",
        "vtip  ti_p hold 0",
        "vtin  ti_n hold 0",
        "vtop  to_p hold 0",
        "vton  to_n hold 0",
        f"xdti  vdd vss tri_ref tri_refu ti_p ti_n {bits} trim_dac_in",
        f"xdto  vdd vss tro_ref tro_refu to_p to_n {bits} trim_dac_out",
        "",
        "* code pins, vdd when set",
        *[f"eb{k}   b{k}   0 vdd 0 0" for k in range(gain.TRIM_BITS)]]
    control = []
    redirect = ">"
    for code in gain.trim_probe_codes():
        control += [f"alter eb{k} gain = {bit}" for k, bit in enumerate(gain.trim_bits(code))]
        control.append("op")
        for sense in DAC_SENSES:
            control += [f"let current = i(v{sense})",
                        f'echo "{sense}_{code} = $&current" {redirect} dac.txt']
            redirect = ">>"
    return deck("doogain model: trim DAC currents", setup(*paths), circuit, control)


def chain_harness():
    """bench/chain.inc with its includes made absolute."""
    path = os.path.join(ROOT, "bench", "chain.inc")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise BenchError(f"{path}: file not found") from None
    harness = []
    for line in lines:
        match = INCLUDE.match(line)
        harness.append(f".include {os.path.join(ROOT, match.group(1))}" if match else line)
    return harness


def chain_deck(paths):
    """The transistor chain at the nine control points, as the law bench."""
    control = [f"let gains = vector({POINTS})",
               "let k = 0",
               f"while k < {POINTS}",
               f"  alter vctrl dc = {VREF / (POINTS - 1)} * k",
               f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
               "  let gains[k] = db(v(outp) - v(outn))",
               "  let k = k + 1",
               "end",
               f"dc vctrl 0 {VREF} {VREF / (POINTS - 1)}",
               "let gain_db = const.gains",
               "let vgain = v(xdut.vgain)",
               "wrdata chain.dat gain_db vgain"]
    return deck("doogain model: transistor chain", setup(*paths), chain_harness(), control)


# --------------------------------------------------------------------------
# Cell sizes
# --------------------------------------------------------------------------

def device_line(netlist, subcircuit, device):
    """The instance line of one device of a subcircuit."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise BenchError(f"{netlist}: file not found") from None
    body = re.search(rf"^\.subckt\s+{subcircuit}\b.*?^\.ends", text,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise BenchError(f"{netlist}: no subcircuit {subcircuit}")
    line = re.search(rf"^{device}\s.*$", body.group(0), re.IGNORECASE | re.MULTILINE)
    if not line:
        raise BenchError(f"{netlist}: no device {device} in {subcircuit}")
    return line.group(0).strip()


def device_area(cells, subcircuit, device):
    """W and L of one device of a subcircuit in the cell netlist."""
    line = device_line(cells, subcircuit, device)
    size = {}
    for key in ("w", "l"):
        match = re.search(rf"\b{key}\s*=\s*({NUMBER})", line)
        if not match:
            raise BenchError(f"{cells}: {subcircuit}.{device} has no {key}")
        size[key] = float(match.group(1))
    return size["w"], size["l"]


# --------------------------------------------------------------------------
# Model
# --------------------------------------------------------------------------

def generator(folder, points=POINTS):
    """x, I_A, I_B at both outputs, V_a, V_b and the servo's offset."""
    data = table(folder, "generator.dat",
                 ["i_a_src", "i_a_snk", "i_b1", "i_b2", "v_a", "v_b", "v_os"], rows=points)
    x = gain.control(next(iter(data.values())), VREF)
    if not np.allclose(x, np.arange(points) / (points - 1), atol=1e-6):
        raise BenchError(f"generator.dat: control points are not k/{points - 1}")
    I_A = (data["i_a_src"] + data["i_a_snk"]) / 2
    return x, I_A, data["i_b1"], data["i_b2"], data["v_a"], data["v_b"], data["v_os"]


def servo_clamps(folder):
    """The servo output's lower and upper clamp."""
    found = values(folder, "clamps.txt", ["clamp_low", "clamp_high"])
    if not found["clamp_low"] < found["clamp_high"]:
        raise BenchError(f"clamps.txt: lower clamp {found['clamp_low']:.4g} V is not "
                         f"below the upper {found['clamp_high']:.4g} V")
    return found["clamp_low"], found["clamp_high"]


def trim_current(folder):
    """The generator's trim reference current, out of its itrim port."""
    I_trim = values(folder, "itrim.txt", ["i_trim"])["i_trim"]
    if not I_trim > 0:
        raise BenchError(f"itrim.txt: the generator's trim current {I_trim:.4g} A "
                         "is not positive")
    return I_trim


def feed_resistances(folder):
    """R_n and R_p, from each replica input to vcm, as the input trim sees them."""
    found = values(folder, "feeds.txt", ["feed_zero", "feed_p", "feed_n"])
    R_p = (found["feed_p"] - found["feed_zero"]) / FEED_TEST
    R_n = (found["feed_zero"] - found["feed_n"]) / FEED_TEST
    if not (R_n > 0 and R_p > 0):
        raise BenchError(f"feeds.txt: feed resistances {R_n:.4g} and {R_p:.4g} ohm "
                         "are not both positive")
    return R_n, R_p


def feed_commons(folder):
    """C_n and C_p, the common-mode shift of the replica inputs per ampere
    into rep_inn and rep_inp."""
    found = values(folder, "commons.txt", ["common_zero", "common_p", "common_n"])
    C_p = (found["common_p"] - found["common_zero"]) / FEED_TEST
    C_n = (found["common_n"] - found["common_zero"]) / FEED_TEST
    if not (C_n > 0 and C_p > 0):
        raise BenchError(f"commons.txt: common-mode resistances {C_n:.4g} and {C_p:.4g} ohm "
                         "are not both positive")
    return C_n, C_p


@dataclass
class DacOutput:
    levels: np.ndarray
    steps_low: np.ndarray
    steps_high: np.ndarray
    split: int

    def current(self, code):
        return gain.dac_current(code, self.levels, self.steps_low, self.steps_high,
                                self.split)


def dac_outputs(folder):
    """Each DAC output's current at every segment level and each low bit's
    step below and above its DAC's split, by sense source: ti_p into rep_inn,
    ti_n into rep_inp, to_p into rep_outn and to_n into rep_outp."""
    codes = gain.trim_probe_codes()
    found = values(folder, "dac.txt", [f"{sense}_{code}" for sense in DAC_SENSES
                                       for code in codes])
    segment = 2 ** gain.TRIM_LOW_BITS
    count = 2 ** (gain.TRIM_BITS - gain.TRIM_LOW_BITS)
    outputs = {}
    for sense in DAC_SENSES:
        read = {code: found[f"{sense}_{code}"] for code in codes}
        split = DAC_SPLITS[sense]
        levels = np.array([read[segment * m] for m in range(count)])
        steps_low = np.array([read[2 ** k] - read[0] for k in range(gain.TRIM_LOW_BITS)])
        steps_high = np.array([read[split + 2 ** k] - read[split]
                               for k in range(gain.TRIM_LOW_BITS)])
        towards = 1 if sense.endswith("p") else -1
        if np.any(towards * np.diff(levels) <= 0):
            raise BenchError(f"dac.txt: a higher segment does not "
                             f"{'raise' if towards > 0 else 'lower'} the current in v{sense}")
        outputs[sense] = DacOutput(levels, steps_low, steps_high, split)

    # low bits
    # A low bit steers between outp and vss, so it must raise the current at
    # outp and leave outn within DAC_LEAK of the smallest step at outp.
    for sense in DAC_SENSES:
        output = outputs[sense]
        steps = np.concatenate((output.steps_low, output.steps_high))
        if sense.endswith("p"):
            if np.any(steps <= 0):
                raise BenchError(f"dac.txt: a set low bit does not raise the current "
                                 f"in v{sense}")
            continue
        partner = outputs[sense[:-1] + "p"]
        smallest = min(partner.steps_low[0], partner.steps_high[0])
        if np.any(np.abs(steps) > DAC_LEAK * smallest):
            raise BenchError(f"dac.txt: a set low bit moves the current in v{sense} by "
                             f"{np.max(np.abs(steps)) / smallest:.3g} of an LSB")
    return outputs


def servo_solution(folder, targets, clamps, name="replica"):
    """vgain of the servo at each control point."""
    vgains = []
    for k, target in enumerate(targets):
        data = table(folder, f"{name}_{k}.dat", ["gain"])
        sweep = next(iter(data.values()))
        try:
            vgains.append(gain.servo_vgain(sweep, data["gain"], target, *clamps))
        except ModelError as error:
            raise ModelError(f"control point {k}: {error}") from None
    return np.array(vgains)


def stage_tables(folder, grid, name="stage"):
    """At every vgain of the sweep: the input network's gain and the offset
    loop's path at 5 MHz, and A0 in dB and the pole of each stage."""
    stages = list(STAGE_NAMES)
    network = []
    loop = []
    A0 = {stage: [] for stage in stages}
    poles = {stage: [] for stage in stages}
    for j in range(len(grid)):
        data = table(folder, f"{name}_{j}.dat",
                     ["network_db", "loop_re", "loop_im"] + stages)
        frequency = next(iter(data.values()))
        network.append(measure.value_at(frequency, data["network_db"], FREQUENCY))
        loop.append(complex(measure.value_at(frequency, data["loop_re"], FREQUENCY),
                            measure.value_at(frequency, data["loop_im"], FREQUENCY)))
        for stage in stages:
            A0[stage].append(data[stage][0])
            poles[stage].append(measure.upper_corner(frequency, data[stage], frequency[0]))
    return (np.array(network), np.array(loop),
            {stage: np.array(value) for stage, value in A0.items()},
            {stage: np.array(value) for stage, value in poles.items()})


class Stages:
    """Stage tables at vgain = origin + j VGAIN_STEP, simulated in batches as
    the law and the trim search reach further vgains. The first batch spans
    the given vgains with two steps below and three above."""

    def __init__(self, folder, paths):
        self.folder = folder
        self.paths = paths
        self.origin = None
        self.indices = np.array([], dtype=int)
        self.network = np.array([])
        self.loop = np.array([], dtype=complex)
        self.A0 = {stage: np.array([]) for stage in STAGE_NAMES}
        self.poles = {stage: np.array([]) for stage in STAGE_NAMES}
        self.batches = 0

    @property
    def grid(self):
        return self.origin + VGAIN_STEP * self.indices

    def cover(self, vgains, vgain_noise=None):
        vgains = np.asarray(vgains, dtype=float)
        if self.origin is None:
            first = np.arange(vgains.min() - 2 * VGAIN_STEP, vgains.max() + 3 * VGAIN_STEP,
                              VGAIN_STEP)
            self.origin = first[0]
            wanted = np.arange(len(first))
        else:
            low = math.floor((vgains.min() - self.origin) / VGAIN_STEP) - 2
            high = math.ceil((vgains.max() - self.origin) / VGAIN_STEP) + 2
            wanted = np.arange(min(low, self.indices[0]), max(high, self.indices[-1]) + 1)
        missing = np.setdiff1d(wanted, self.indices)
        if len(missing) == 0:
            return

        name = "stage" if self.batches == 0 else f"stage{self.batches}"
        grid = self.origin + VGAIN_STEP * missing
        simulate(self.folder, f"{name}s", stage_deck(self.paths, grid, vgain_noise, name))
        network, loop, A0, poles = stage_tables(self.folder, grid, name)
        self.batches += 1

        order = np.argsort(np.concatenate((self.indices, missing)))
        self.indices = np.concatenate((self.indices, missing))[order]
        self.network = np.concatenate((self.network, network))[order]
        self.loop = np.concatenate((self.loop, loop))[order]
        for stage in STAGE_NAMES:
            self.A0[stage] = np.concatenate((self.A0[stage], A0[stage]))[order]
            self.poles[stage] = np.concatenate((self.poles[stage], poles[stage]))[order]

    def gain_db(self, vgains):
        return model_gain(vgains, self.grid, self.network, self.loop, self.A0, self.poles)


def model_gain(vgains, grid, network, loop, A0, poles):
    """Chain gain in dB at each servoed vgain."""
    gains = []
    for vgain in vgains:
        stages = [gain.stage_gain(gain.A(vgain, grid, A0[name]),
                                  float(np.interp(vgain, grid, poles[name])), FREQUENCY)
                  for name in STAGE_NAMES]
        H = complex(gain.A(vgain, grid, loop.real), gain.A(vgain, grid, loop.imag))
        gains.append(gain.chain_gain_db(float(np.interp(vgain, grid, network)), stages, H))
    return np.array(gains)


def input_noise(folder, vgain, grid, A0, temp):
    """Input noise density at full gain, in nV/rtHz."""
    densities = []
    for stage in (1, 2, 3):
        data = table(folder, f"noise_{stage}.dat", ["inoise_spectrum"], rows=1)
        densities.append(float(data["inoise_spectrum"][0]))
    stage_db = [gain.A(vgain, grid, A0[name]) for name in STAGE_NAMES]
    source = gain.source_noise(SOURCE_OHM, temp)
    return 1e9 * gain.input_noise(source, densities, stage_db)


def output_offset(folder, cells):
    """3 sigma of the residual output offset, in mV."""
    found = values(folder, "offset.txt", ["gm_pair", "gm_load", "avt_n", "avt_p"])
    sigma_pair = gain.pair_mismatch(found["avt_n"], *device_area(cells, "dcoc", "xm1"))
    sigma_load = gain.pair_mismatch(found["avt_p"], *device_area(cells, "dcoc", "xm4"))
    V_os = gain.integrator_offset(sigma_pair, sigma_load, found["gm_pair"],
                                  found["gm_load"])
    return 3e3 * gain.residual_offset(V_os)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def run(folder, header, cells, temp):
    paths = (header, cells)

    # The chain runs beside the block decks, in its own folder, because it
    # takes as long as all of them together.
    chain_folder = os.path.join(folder, "chain")
    chain_run = start(chain_folder, "chain", chain_deck(paths))
    try:
        # The chain's trim pins stand at the centre codes, where the DACs'
        # own systematic currents, common mode included, still act on the
        # replica, so the model takes its law there too.
        law = law_model(folder, paths, POINTS, trim=True)
        centre = (gain.TRIM_CENTRE, gain.TRIM_CENTRE)
        vgains = trimmed_vgains(folder, paths, law, trim_setup(folder, paths), centre,
                                np.arange(POINTS), "centre")
        law.stages.cover(vgains)
        gain_db = law.stages.gain_db(vgains)
        simulate(folder, "noise", stage_deck(paths, [], vgains[-1], "noise"))
        noise = input_noise(folder, vgains[-1], law.grid, law.A0, temp)
        simulate(folder, "offset", offset_deck(paths))
        offset = output_offset(folder, cells)
    except BaseException:
        stop(chain_run)
        raise
    finish(chain_run)
    chain = table(chain_folder, "chain.dat", ["gain_db", "vgain"], rows=POINTS)
    V_T = gain.thermal_voltage(temp)

    for k in range(POINTS):
        print(f"point x {law.x[k]:.3f}: I_B/I_A {law.I_B[k] / law.I_A[k]:7.3f}  "
              f"dV {1e3 * gain.veb_difference(law.I_A[k], law.I_B[k], V_T):6.2f} mV  "
              f"vgain {vgains[k]:.4f} V (codes 0: {law.vgain[k]:.4f} V, "
              f"chain {chain['vgain'][k]:.4f} V)  model {gain_db[k]:7.3f} dB  "
              f"chain {chain['gain_db'][k]:7.3f} dB", file=sys.stderr)

    return [("gain_error_db", gain.gain_error_db(gain_db, chain["gain_db"])),
            ("model_gain_0_db", gain_db[0]),
            ("chain_gain_0_db", chain["gain_db"][0]),
            ("model_gain_8_db", gain_db[-1]),
            ("chain_gain_8_db", chain["gain_db"][-1]),
            ("delta_veb_8_mv",
             1e3 * float(gain.veb_difference(law.I_A[-1], law.I_B[-1], V_T))),
            ("servo_offset_uv", 1e6 * float(np.mean(law.V_os))),
            ("vgain_error_max_mv",
             1e3 * float(np.max(np.abs(vgains - chain["vgain"])))),
            ("input_noise_nv_rthz", noise),
            ("offset_3sigma_mv", offset)]


@dataclass
class Law:
    x: np.ndarray
    I_A: np.ndarray
    I_B: np.ndarray
    I_B2: np.ndarray
    V_a: np.ndarray
    V_b: np.ndarray
    V_os: np.ndarray
    vgain: np.ndarray
    clamps: tuple
    gain_db: np.ndarray
    stages: Stages

    @property
    def grid(self):
        return self.stages.grid

    @property
    def A0(self):
        return self.stages.A0


def law_model(folder, paths, points, noise=False, trim=False):
    """The model's gain at each control point from the block decks."""
    simulate(folder, "generator", generator_deck(paths, points, trim))
    x, I_A, I_B1, I_B2, V_a, V_b, V_os = generator(folder, points)
    clamps = servo_clamps(folder)
    targets = gain.servo_target(V_a, V_b, V_os)

    simulate(folder, "replica", replica_deck(paths, V_a, I_B2, I_B1, clamps))
    vgains = servo_solution(folder, targets, clamps)

    stages = Stages(folder, paths)
    stages.cover(vgains, vgains[-1] if noise else None)
    return Law(x, I_A, I_B1, I_B2, V_a, V_b, V_os, vgains, clamps, stages.gain_db(vgains),
               stages)


# --------------------------------------------------------------------------
# Trimmed law
# --------------------------------------------------------------------------

# The trims are taken as the chip has them, in codes. Each DAC's output
# currents come from its own deck, with the outputs held at vcm. The input
# trim is the voltage V_ti that these currents make across the feed
# resistances of the servo's own networks, taken off V_a at the replica's
# input. The output trim is simulated as the DAC's currents added to I_B at
# the replica's outputs, so its shift V_to is already in the replica's
# measured gain and enters the servo target as zero.

def trimmed_vgains(folder, paths, law, trims, codes, points, name):
    """Servo vgain at the given control points with the trims at codes."""
    feeds, commons, dac = trims
    I_inn, I_inp = dac["tip"].current(codes[0]), dac["tin"].current(codes[0])
    V_ti = gain.input_trim_voltage(I_inn, I_inp, *feeds)
    V_in = law.V_a[points] - V_ti

    # The input trim's common-mode current moves the replica's input common
    # mode, on which its gain depends at the slow corners.
    V_cm = commons[0] * I_inn + commons[1] * I_inp

    # A replica input reversed by the trim can only drive its output away
    # from the target, so the servo rests on its upper clamp there.
    vgains = np.full(len(points), law.clamps[1])
    live = points[V_in > 0]
    if len(live):
        simulate(folder, name,
                 replica_deck(paths, law.V_a[live] - V_ti,
                              law.I_B2[live] + dac["ton"].current(codes[1]),
                              law.I_B[live] + dac["top"].current(codes[1]), law.clamps, name,
                              np.full(len(live), V_cm)))
        targets = gain.servo_target(law.V_a[live], law.V_b[live], law.V_os[live], V_ti)
        vgains[V_in > 0] = servo_solution(folder, targets, law.clamps, name)
    return vgains


def trim_references():
    """The trim reference diode and both DAC references of the top level."""
    return [device_line(TOP, "doogain", device) for device in TRIM_REFERENCES]


def trim_setup(folder, paths):
    """The feed resistances of the input trim, differential and common-mode,
    and both DACs' output currents, after the generator deck has run with
    trim."""
    simulate(folder, "dac", dac_deck(paths, trim_references(), trim_current(folder)))
    return feed_resistances(folder), feed_commons(folder), dac_outputs(folder)


def trimmed_law(folder, paths, law):
    """The trim search on the model, and the law at the codes it finds."""
    trims = trim_setup(folder, paths)
    read = np.array([int(np.argmin(np.abs(law.x - x))) for x in gain.TRIM_POINTS])
    if not np.allclose(law.x[read], gain.TRIM_POINTS, atol=1e-6):
        raise BenchError("the law's control points do not hold x = 0, 1/2 and 1")
    found = {}

    def evaluate(code_in, code_out):
        codes = (code_in, code_out)
        if codes not in found:
            found[codes] = trimmed_vgains(folder, paths, law, trims, codes, read,
                                          f"trim{len(found)}")
        law.stages.cover(found[codes])
        gains = law.stages.gain_db(found[codes])
        print(f"trim codes {code_in:4d} {code_out:4d}: vgain "
              + " ".join(f"{vgain:.4f}" for vgain in found[codes]) + " V, gain "
              + " ".join(f"{value:7.3f}" for value in gains) + " dB", file=sys.stderr)
        return gains

    trim = gain.trim_search(evaluate)
    codes = (trim.code_in, trim.code_out)
    rest = np.setdiff1d(np.arange(len(law.x)), read)
    vgains = np.empty(len(law.x))
    vgains[read] = found[codes]
    vgains[rest] = trimmed_vgains(folder, paths, law, trims, codes, rest, "trimmed")
    law.stages.cover(vgains)
    return trim, vgains, law.stages.gain_db(vgains)


def law_record(folder, header, cells, points, trim=False):
    """The model's law at fine steps of x, without the chain, and with trim
    also the law after the trim search."""
    paths = (header, cells)
    law = law_model(folder, paths, points, trim=trim)
    columns = {"x": law.x, "gain_db": law.gain_db, "vgain": law.vgain,
               "ratio": law.I_B / law.I_A}
    if trim:
        search, trimmed_vgain, trimmed_db = trimmed_law(folder, paths, law)
        columns["trimmed_db"] = trimmed_db
        columns["trimmed_vgain"] = trimmed_vgain
    with open(os.path.join(folder, "law.dat"), "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for k in range(points):
            handle.write(" ".join(f"{value[k]:.6f}" for value in columns.values()) + "\n")

    figures = measure.gain_law(law.x, law.gain_db)
    nine = np.isclose(law.x * (POINTS - 1), np.round(law.x * (POINTS - 1)), atol=1e-6)
    if np.count_nonzero(nine) != POINTS:
        raise BenchError(f"{points} points do not hold the nine control points")
    figures["error_nine_db"] = measure.gain_law(law.x[nine], law.gain_db[nine])["error_db"]
    figures["clamped_points"] = int(np.count_nonzero(np.isin(law.vgain, law.clamps)))
    if trim:
        trimmed = measure.gain_law(law.x, trimmed_db)
        for name in ("error_db", "gain_low_db", "gain_high_db", "gain_0_db", "gain_1_db"):
            figures[f"trimmed_{name}"] = trimmed[name]
        figures["trimmed_clamped_points"] = int(np.count_nonzero(
            np.isin(trimmed_vgain, law.clamps)))
        figures["trim_in"] = search.code_in
        figures["trim_out"] = search.code_out
        figures["trim_miss_db"] = search.miss_db
        figures["trim_evaluations"] = search.evaluations
    return list(figures.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain model against the chain")
    parser.add_argument("--law", type=int, metavar="POINTS",
                        help="print the model's law at this many control points, "
                             "without the chain")
    parser.add_argument("--trim", action="store_true",
                        help="with --law, also the law after the trim search")
    arguments = parser.parse_args(argv)

    try:
        folder = environment("SIGNOFF_DIR")
        header = os.path.abspath(environment("SIGNOFF_HEADER"))
        cells = os.path.abspath(environment("SIGNOFF_NETLIST"))
        if arguments.law is not None:
            if arguments.law < 2 or (arguments.law - 1) % (POINTS - 1):
                raise BenchError(f"--law {arguments.law}: the points must be 8 k + 1")
            figures = law_record(folder, header, cells, arguments.law, arguments.trim)
        else:
            if arguments.trim:
                raise BenchError("--trim needs --law")
            figures = run(folder, header, cells, float(environment("SIGNOFF_TEMP")))
    except (BenchError, ModelError, MeasureError, OSError, ValueError,
            np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        if not np.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

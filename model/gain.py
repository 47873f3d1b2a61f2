# --------------------------------------------------------------------------
# gain.py   Behavioural gain, trims, offset and noise of doogain
# --------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15


class ModelError(Exception):
    pass


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ModelError(f"{what} is empty")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{what} holds a value that is not finite")
    return values


# --------------------------------------------------------------------------
# Generator
# --------------------------------------------------------------------------

def control(vctrl, vref):
    """x = vctrl / vref."""
    if vref <= 0:
        raise ModelError(f"vref must be positive, not {vref}")
    return vctrl / vref


def thermal_voltage(temp_c):
    """V_T = k T / q."""
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def ratio(I_A, I_B):
    """The generator's current ratio I_B / I_A."""
    I_A = _finite(I_A, "I_A")
    I_B = _finite(I_B, "I_B")
    if np.any(I_A <= 0) or np.any(I_B <= 0):
        raise ModelError("generator currents must be positive")
    return I_B / I_A


def veb_difference(I_A, I_B, V_T):
    """dV = V_T ln(I_B / I_A), the base lift of QA that a ratio stands for,
    from I_A = I_B exp(-dV / V_T) at equal emitter voltages."""
    return V_T * np.log(ratio(I_A, I_B))


# --------------------------------------------------------------------------
# Replica and servo
# --------------------------------------------------------------------------

def servo_target(V_a, V_b, V_os, V_ti=0.0, V_to=0.0):
    """A = (V_b - V_os - V_to) / (V_a - V_ti), the replica gain at which the
    servo balances.

    V_a = R_a I_A and V_b = R_b I_B are taken from the resistor networks
    themselves, so their mismatch is kept. V_os is the servo's input offset,
    which the replica's output has to make up. V_ti is the voltage that the
    input trim's loop current takes off V_a at the replica's input, and V_to
    the shift that the output trim's current gives the replica's output.
    Above the centre code V_ti is positive and V_to negative, so a higher
    code of either trim raises A.
    """
    V_a = _finite(V_a, "V_a")
    V_b = _finite(V_b, "V_b")
    V_os = _finite(V_os, "V_os")
    V_ti = _finite(V_ti, "V_ti")
    V_to = _finite(V_to, "V_to")
    if np.any(V_a <= 0):
        raise ModelError("V_a must be positive")
    if np.any(V_a - V_ti <= 0):
        raise ModelError("V_a - V_ti must be positive")
    return (V_b - V_os - V_to) / (V_a - V_ti)


def _local_cubic(grid, values, k):
    """Cubic through the four sweep points around segment k to k + 1."""
    start = min(max(k - 1, 0), len(grid) - 4)
    points = slice(start, start + 4)
    origin = grid[k]
    return np.polyfit(grid[points] - origin, values[points], 3), origin


def _increasing_sweep(grid, values, what):
    grid = _finite(grid, "vgain sweep")
    values = _finite(values, what)
    if len(grid) != len(values) or len(grid) < 4:
        raise ModelError(f"{what} needs four or more points, one per vgain")
    if np.any(np.diff(grid) <= 0):
        raise ModelError("vgain sweep is not strictly increasing")
    return grid, values


def _value_at(grid, values, point):
    """A sweep's value at a point on the cubic of the segment holding it."""
    k = min(int(np.searchsorted(grid, point, side="right")) - 1, len(grid) - 2)
    coefficients, origin = _local_cubic(grid, values, k)
    return float(np.polyval(coefficients, point - origin)), k


def servo_vgain(vgain, replica_gain, target, clamp_low, clamp_high):
    """vgain at which the replica's gain A(vgain) meets the target.

    vgain starts at ground at power-up and the servo drives it upward, so
    the first crossing above the lower clamp is the servo's solution. It is
    found on a cubic through the four nearest sweep points. A replica whose
    gain is above the target already at the lower clamp leaves vgain there,
    and one that never reaches it leaves vgain on the upper clamp.
    """
    vgain, gain = _increasing_sweep(vgain, replica_gain, "replica gain")
    if not vgain[0] <= clamp_low < clamp_high <= vgain[-1]:
        raise ModelError(f"clamps {clamp_low:.4g} V and {clamp_high:.4g} V are not "
                         f"inside the sweep {vgain[0]:.4g} to {vgain[-1]:.4g} V")

    inside = vgain[(vgain > clamp_low) & (vgain < clamp_high)]
    points = np.concatenate(([clamp_low], inside, [clamp_high]))
    gains = np.array([_value_at(vgain, gain, point)[0] for point in points])
    above = np.flatnonzero(gains >= target)
    if len(above) == 0:
        return float(clamp_high)
    if above[0] == 0:
        return float(clamp_low)

    first, last = points[above[0] - 1], points[above[0]]
    _, k = _value_at(vgain, gain, first)
    coefficients, origin = _local_cubic(vgain, gain, k)
    coefficients[-1] -= target
    width = last - first
    roots = [root.real + origin for root in np.roots(coefficients)
             if abs(root.imag) < 1e-12
             and first - 1e-9 * width <= root.real + origin <= last + 1e-9 * width]
    if not roots:
        raise ModelError(f"no crossing of the target between {first:.4g} V "
                         f"and {last:.4g} V")
    return float(min(roots))


# --------------------------------------------------------------------------
# Cells and chain
# --------------------------------------------------------------------------

def A(vgain, vgain_grid, gain_db_grid):
    """A cell's gain in dB at vgain, on a cubic through the four nearest
    points of a sweep."""
    grid, gain_db = _increasing_sweep(vgain_grid, gain_db_grid, "cell gain sweep")
    if not grid[0] <= vgain <= grid[-1]:
        raise ModelError(f"vgain {vgain:.4g} V is outside the cell sweep "
                         f"{grid[0]:.4g} to {grid[-1]:.4g} V")
    return _value_at(grid, gain_db, vgain)[0]


def stage_gain(A0_db, pole_hz, frequency):
    """A stage with one pole, A0 / (1 + j f / p), as a complex gain."""
    if pole_hz <= 0:
        raise ModelError(f"stage pole must be positive, not {pole_hz}")
    return 10 ** (A0_db / 20) / (1 + 1j * frequency / pole_hz)


def chain_gain_db(input_network_db, stages, H=0j):
    """G = input network x A_1 A_2 A_3 / (1 - H A_2 A_3), in dB.

    H is the offset loop's path from the output back to the stage 1 output.
    Far above the loop's corner it is small, but at 40 dB it still moves
    the gain by some tenths of a dB at 5 MHz.
    """
    A_1, A_2, A_3 = stages
    G = 10 ** (input_network_db / 20) * A_1 * A_2 * A_3 / (1 - H * A_2 * A_3)
    return 20 * math.log10(abs(G))


def gain_error_db(model_db, transistor_db):
    """Largest |model - transistors| over the control points."""
    model_db = _finite(model_db, "model gain")
    transistor_db = _finite(transistor_db, "transistor gain")
    if model_db.shape != transistor_db.shape:
        raise ModelError(f"{model_db.size} model points against "
                         f"{transistor_db.size} transistor points")
    return float(np.max(np.abs(model_db - transistor_db)))


# --------------------------------------------------------------------------
# Offset
# --------------------------------------------------------------------------

def pair_mismatch(A_VT, W, L):
    """Sigma of the threshold difference of a pair, from the per-device
    sigma A_VT / sqrt(W L)."""
    if W <= 0 or L <= 0:
        raise ModelError("device area must be positive")
    return math.sqrt(2) * A_VT / math.sqrt(W * L)


def integrator_offset(sigma_pair, sigma_load, gm_pair, gm_load):
    """Sigma of the integrator's input offset, with the load's mismatch
    referred to the input by gm_load / gm_pair."""
    if gm_pair <= 0:
        raise ModelError("input pair gm must be positive")
    return math.hypot(sigma_pair, sigma_load * gm_load / gm_pair)


def residual_offset(V_os_int, gain_to_output=1.0):
    """Output offset left by the offset loop. The chain's own offsets lie
    inside the loop, and at DC the input resistors carry no current, so the
    integrator's offset reaches the output with a gain of one."""
    return V_os_int * gain_to_output


# --------------------------------------------------------------------------
# Noise
# --------------------------------------------------------------------------

def source_noise(R, temp_c):
    """Thermal noise density sqrt(4 k T R) of the source, in V/rtHz."""
    return math.sqrt(4 * BOLTZMANN * (temp_c + KELVIN) * R)


def input_noise(source_density, stage_density, stage_db):
    """Input noise density: each stage's own input noise divided by the gain
    ahead of it, added in power to the source's."""
    if len(stage_density) != len(stage_db):
        raise ModelError("one gain per stage noise density is needed")
    power = source_density ** 2
    ahead_db = 0.0
    for density, gain_db in zip(stage_density, stage_db):
        power += (density / 10 ** (ahead_db / 20)) ** 2
        ahead_db += gain_db
    return math.sqrt(power)


# --------------------------------------------------------------------------
# Trims
# --------------------------------------------------------------------------

TRIM_BITS      = 10
TRIM_LOW_BITS  = 7
TRIM_CENTRE    = 512
TRIM_SPLIT_IN  = 256
TRIM_SPLIT_OUT = 512
TRIM_LEVEL     = 20.0
TRIM_BLEND     = 0.28
TRIM_SLOPE     = 46.0
TRIM_WEIGHT    = 0.2
TRIM_PROBES    = (-24, -48)
TRIM_STEP      = 144
TRIM_LIFT      = 96
TRIM_LIFTS     = 4
TRIM_CLAMPED   = 50.5
TRIM_CLOSE     = 0.08
TRIM_TRIES     = 10
TRIM_POINTS    = (0.0, 0.5, 1.0)


def trim_bits(code):
    """The bits of a trim code, LSB first."""
    try:
        whole = float(code).is_integer()
    except (TypeError, ValueError):
        whole = False
    if isinstance(code, bool) or not whole or not 0 <= code < 2 ** TRIM_BITS:
        raise ModelError(f"trim code {code!r} is not an integer from 0 to "
                         f"{2 ** TRIM_BITS - 1}")
    return np.array([(int(code) >> k) & 1 for k in range(TRIM_BITS)])


def trim_probe_codes():
    """The codes at which a trim DAC's output is read: every segment level
    (multiples of 128, code 0 included) and each low bit alone above code 0,
    above the input DAC's split and above the output DAC's."""
    segment = 2 ** TRIM_LOW_BITS
    levels = {segment * m for m in range(2 ** (TRIM_BITS - TRIM_LOW_BITS))}
    bits = {base + 2 ** k for base in (0, TRIM_SPLIT_IN, TRIM_SPLIT_OUT)
            for k in range(TRIM_LOW_BITS)}
    return sorted(levels | bits)


def dac_current(code, levels, steps_low, steps_high, split):
    """I(code) at one output of a trim DAC: the segment level of the top three
    bits plus the steps of the set low bits. The low bits' gate line changes
    at the split code, so their steps read from code 0 hold below the split
    and those read from the split hold from there up."""
    bits = trim_bits(code)
    levels = _finite(levels, "DAC segment levels")
    steps_low = _finite(steps_low, "DAC low-bit steps below the split")
    steps_high = _finite(steps_high, "DAC low-bit steps above the split")
    segment = 2 ** TRIM_LOW_BITS
    if levels.shape != (2 ** (TRIM_BITS - TRIM_LOW_BITS),):
        raise ModelError(f"{levels.size} DAC segment levels, "
                         f"{2 ** (TRIM_BITS - TRIM_LOW_BITS)} expected")
    if steps_low.shape != (TRIM_LOW_BITS,) or steps_high.shape != (TRIM_LOW_BITS,):
        raise ModelError(f"{steps_low.size} and {steps_high.size} DAC low-bit steps, "
                         f"{TRIM_LOW_BITS} each expected")
    if (isinstance(split, bool) or not isinstance(split, (int, np.integer))
            or not 0 < split < 2 ** TRIM_BITS or split % segment):
        raise ModelError(f"DAC split {split!r} is not a segment level above code 0")

    steps = steps_high if code >= split else steps_low
    return float(levels[int(code) >> TRIM_LOW_BITS] + bits[:TRIM_LOW_BITS] @ steps)


def input_trim_voltage(I_inn, I_inp, R_n, R_p):
    """V_ti = R_n I_inn - R_p I_inp, with I_inn and I_inp the input trim's
    currents into rep_inn and rep_inp, and R_n and R_p the resistance from
    each input to vcm (its feed unit and half of R_a, about 14 units)."""
    if not (R_n > 0 and R_p > 0):
        raise ModelError("feed resistances must be positive")
    return float(R_n * _finite(I_inn, "I_inn") - R_p * _finite(I_inp, "I_inp"))


def trim_figures(gains):
    """The level and the blend that the trim search holds, from the gains in dB
    at x = 0, 1/2 and 1.

    level = (G(0) + G(1)) / 2
    blend = G(1/2) - level - 0.2 (G(1) - G(0) - 46 dB)

    The blend weighs the law's bow against its slope. The input trim moves
    the bow by about -0.2 dB per dB of slope, so this weight shares the error
    between them rather than bending the law of a sample whose slope is off.
    """
    gains = _finite(gains, "trim search gains")
    if gains.shape != (len(TRIM_POINTS),):
        raise ModelError(f"{gains.size} gains from a trim evaluation, "
                         f"{len(TRIM_POINTS)} expected")
    low, middle, high = gains
    level = (low + high) / 2
    blend = middle - level - TRIM_WEIGHT * (high - low - TRIM_SLOPE)
    return np.array([level, blend])


def trim_probes(code):
    """The probe of each trim from the codes, turned round where it would
    pass code 0, which would wrap in the bit pins."""
    code = np.asarray(code)
    probes = np.array(TRIM_PROBES)
    return np.where(code + probes < 0, -probes, probes)


@dataclass
class Trim:
    code_in: int
    code_out: int
    miss_db: float
    evaluations: int


def trim_search(evaluate, targets=(TRIM_LEVEL, TRIM_BLEND)):
    """Integer codes that bring the level and the blend to their targets.

    evaluate(code_in, code_out) gives the gains in dB at x = 0, 1/2 and 1.
    The search starts at the centre codes, lowers the input code while the
    gain at x = 1 shows the servo on its upper clamp, probes each trim once
    for the sensitivities, and then takes Newton steps with Broyden updates.
    A step that lands on the clamp is halved back and neither kept nor used
    for an update. The pair with the smallest larger miss of the two targets
    is kept.
    """
    target = _finite(targets, "trim targets")
    code = np.array([TRIM_CENTRE, TRIM_CENTRE])
    jacobian = np.zeros((2, 2))
    best = Trim(TRIM_CENTRE, TRIM_CENTRE, math.inf, 0)
    phase = lifts = evaluations = 0

    while evaluations < TRIM_TRIES:
        gains = _finite(evaluate(int(code[0]), int(code[1])), "trim search gains")
        figures = trim_figures(gains)
        evaluations += 1

        # A Newton step onto the upper clamp reads no gain at x = 1, so it
        # is halved back towards the last pair and not used.
        if phase == 3 and gains[-1] > TRIM_CLAMPED:
            following = np.floor((code + previous_code) / 2).astype(int)
            if np.array_equal(following, code):
                break
            code = following
            continue

        miss = float(np.max(np.abs(figures - target)))
        if miss < best.miss_db:
            best = Trim(int(code[0]), int(code[1]), miss, 0)
        if best.miss_db < TRIM_CLOSE:
            break

        # centre, off the upper clamp
        if phase == 0:
            if gains[-1] > TRIM_CLAMPED and lifts < TRIM_LIFTS:
                lifts += 1
                code[0] -= TRIM_LIFT
                continue
            base, base_code = figures, code.copy()

            probes = trim_probes(code)
            code[0] += probes[0]
            phase = 1
            continue

        # sensitivities, one trim at a time
        if phase == 1:
            jacobian[:, 0] = (figures - base) / probes[0]
            code = base_code.copy()
            code[1] += probes[1]
            phase = 2
            continue
        if phase == 2:
            jacobian[:, 1] = (figures - base) / probes[1]
            figures, code = base, base_code.copy()
            phase = 3
        else:
            step = code - previous_code
            norm = float(step @ step)
            if norm > 0:
                jacobian += np.outer(figures - previous - jacobian @ step, step) / norm

        # Newton step
        previous, previous_code = figures, code.copy()
        if abs(np.linalg.det(jacobian)) < 1e-9:
            break
        move = np.clip(np.linalg.solve(jacobian, target - figures), -TRIM_STEP, TRIM_STEP)
        following = np.clip(np.floor(code + move + 0.5), 0, 2 ** TRIM_BITS - 1).astype(int)
        if np.array_equal(following, code):
            break
        code = following

    best.evaluations = evaluations
    return best

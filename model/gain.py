# --------------------------------------------------------------------------
# gain.py   Behavioural gain, offset and noise of doogain
# --------------------------------------------------------------------------

import math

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

def servo_target(V_a, V_b, V_os):
    """A = (V_b - V_os) / V_a, the replica gain at which the servo balances.

    V_a = R_a I_A and V_b = R_b I_B are taken from the resistor networks
    themselves, so their mismatch is kept. V_os is the servo's input offset,
    which the replica's output has to make up.
    """
    V_a = _finite(V_a, "V_a")
    V_b = _finite(V_b, "V_b")
    V_os = _finite(V_os, "V_os")
    if np.any(V_a <= 0):
        raise ModelError("V_a must be positive")
    return (V_b - V_os) / V_a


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

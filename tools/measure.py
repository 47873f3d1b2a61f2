# --------------------------------------------------------------------------
# measure.py   Figures computed from ngspice wrdata tables
# --------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(Exception):
    pass


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

def read_table(path, columns=None, min_rows=2):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    The first line holds the vector names, the scale first, and every
    further line one row of numbers. Returns a dict of name to array in
    file order. With columns given, each of them must be present.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        rows.append(values)

    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows, dtype=float)

    # ngspice repeats the scale when it is also named, and writes a complex
    # vector as two columns of one name, so only exact repeats are accepted
    table = {}
    for index, name in enumerate(names):
        column = data[:, index]
        if name in table:
            if not np.array_equal(table[name], column):
                raise MeasureError(f"{path}: column '{name}' appears twice with different values")
            continue
        table[name] = column

    for name in columns or ():
        if name not in table:
            raise MeasureError(f"{path}: no column '{name}' (has {', '.join(table)})")
    return table


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _increasing(values, what):
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{what} is not strictly increasing")


# --------------------------------------------------------------------------
# Gain law
# --------------------------------------------------------------------------

def line_fit(x, y):
    """Least-squares straight line y = slope * x + offset."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise MeasureError("a line fit needs two distinct x values")
    x_mean = x.mean()
    slope = np.sum((x - x_mean) * (y - y.mean())) / np.sum((x - x_mean) ** 2)
    return slope, y.mean() - slope * x_mean


def gain_law(x, gain_db, tolerance=1e-4):
    x = np.asarray(x, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if len(x) < 3:
        raise MeasureError("the gain law needs at least three control points")
    _increasing(x, "control x")

    slope, offset = line_fit(x, gain_db)
    error = gain_db - (slope * x + offset)

    def gain_at(target):
        hits = np.flatnonzero(np.abs(x - target) <= tolerance)
        if len(hits) != 1:
            raise MeasureError(f"no control point at x = {target}")
        return gain_db[hits[0]]

    return {
        "error_db":     float(np.max(np.abs(error))),
        "gain_low_db":  float(gain_db[0]),
        "gain_high_db": float(gain_db[-1]),
        "slope_db":     float(slope),
        "gain_0_db":    float(gain_at(0.0)),
        "gain_half_db": float(gain_at(0.5)),
        "gain_1_db":    float(gain_at(1.0)),
    }


def gain_drift(gain_cold_db, gain_room_db, gain_hot_db):
    """Largest |gain(T) - gain(27 C)| over every point and both temperatures."""
    room = np.asarray(gain_room_db, dtype=float)
    cold = np.abs(np.asarray(gain_cold_db, dtype=float) - room)
    hot = np.abs(np.asarray(gain_hot_db, dtype=float) - room)
    return float(max(cold.max(), hot.max()))


def linear_span(x, gain_db, tolerance_db=1.0):
    """Widest gain[last] - gain[first] of a contiguous run of points that
    all lie within tolerance_db of the run's own least-squares line."""
    x = np.asarray(x, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if len(x) < 2:
        raise MeasureError("a span needs at least two points")
    _increasing(x, "control x")

    widest = None
    for first in range(len(x) - 1):
        for last in range(first + 1, len(x)):
            run_x = x[first:last + 1]
            run_gain = gain_db[first:last + 1]
            slope, offset = line_fit(run_x, run_gain)
            if np.max(np.abs(run_gain - (slope * run_x + offset))) > tolerance_db:
                continue
            span = gain_db[last] - gain_db[first]
            if widest is None or span > widest:
                widest = span
    return float(widest)


# --------------------------------------------------------------------------
# Frequency response
# --------------------------------------------------------------------------

def _check_sweep(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(frequency) < 2:
        raise MeasureError("a sweep needs at least two points")
    if np.any(frequency <= 0):
        raise MeasureError("frequency must be positive")
    _increasing(frequency, "frequency")
    return frequency, values


def _log_crossing(f1, y1, f2, y2, level):
    """Frequency where the segment (f1, y1)-(f2, y2), linear in log f,
    meets level."""
    if y2 == y1:
        return f2
    fraction = (level - y1) / (y2 - y1)
    return float(math.exp(math.log(f1) + fraction * (math.log(f2) - math.log(f1))))


def value_at(frequency, values, target_hz):
    """values interpolated at target_hz, linear in log frequency."""
    frequency, values = _check_sweep(frequency, values)
    if not frequency[0] <= target_hz <= frequency[-1]:
        raise MeasureError(f"{target_hz:g} Hz lies outside the sweep "
                           f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log(target_hz), np.log(frequency), values))


def single_point(frequency, values, target_hz, tolerance=1e-6):
    """The value of a one-point sweep, which must sit at target_hz."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.shape != (1,) or values.shape != (1,):
        raise MeasureError(f"{frequency.size} sweep points, one expected")
    if abs(frequency[0] - target_hz) > tolerance * target_hz:
        raise MeasureError(f"sweep point at {frequency[0]:g} Hz, not {target_hz:g} Hz")
    return float(values[0])


def upper_corner(frequency, mag_db, reference_hz=5e6, drop_db=3.0):
    """First frequency above reference_hz where mag_db falls drop_db below
    its value at reference_hz."""
    frequency, mag_db = _check_sweep(frequency, mag_db)
    level = value_at(frequency, mag_db, reference_hz) - drop_db

    above = frequency > reference_hz
    points_f = np.concatenate(([reference_hz], frequency[above]))
    points_y = np.concatenate(([level + drop_db], mag_db[above]))
    for index in range(1, len(points_f)):
        if points_y[index] <= level:
            return _log_crossing(points_f[index - 1], points_y[index - 1],
                                 points_f[index], points_y[index], level)
    raise MeasureError(f"no -{drop_db:g} dB point above {reference_hz:g} Hz in the sweep")


def lower_corner(frequency, mag_db, reference_hz=5e6, drop_db=3.0):
    """Highest frequency below reference_hz where mag_db is drop_db below
    its value at reference_hz."""
    frequency, mag_db = _check_sweep(frequency, mag_db)
    level = value_at(frequency, mag_db, reference_hz) - drop_db

    below = frequency < reference_hz
    points_f = np.concatenate(([reference_hz], frequency[below][::-1]))
    points_y = np.concatenate(([level + drop_db], mag_db[below][::-1]))
    for index in range(1, len(points_f)):
        if points_y[index] <= level:
            return _log_crossing(points_f[index - 1], points_y[index - 1],
                                 points_f[index], points_y[index], level)
    raise MeasureError(f"no -{drop_db:g} dB point below {reference_hz:g} Hz in the sweep")


# --------------------------------------------------------------------------
# Loop stability
# --------------------------------------------------------------------------

def phase_margin(frequency, mag_db, phase_deg):
    """Phase margin and crossover frequency of one loop gain T.

    The phase curve is unwrapped and then shifted by whole turns so that it
    lies in (-225, 135] deg where the loop gain is largest. In band, a
    negative-feedback loop sits near 0 deg (or -90 for an integrator), while
    a loop near +-180 deg is positive feedback and lands near -180, so its
    margin comes out near or below zero instead of near 360. The band is
    taken at the peak, not at the first point, because a loop with a slow
    path that cancels it at DC (a zero at low frequency) starts far below
    0 dB with a phase lead of up to 180 deg.
    """
    frequency, mag_db = _check_sweep(frequency, mag_db)
    phase = np.unwrap(np.asarray(phase_deg, dtype=float), period=360.0)
    peak = int(np.argmax(mag_db))
    turns = math.ceil((phase[peak] - 135.0) / 360.0)
    phase = phase - 360.0 * turns

    for index in range(1, len(frequency)):
        if mag_db[index - 1] > 0.0 >= mag_db[index]:
            crossover = _log_crossing(frequency[index - 1], mag_db[index - 1],
                                      frequency[index], mag_db[index], 0.0)
            phase_at = float(np.interp(math.log(crossover),
                                       np.log(frequency[index - 1:index + 1]),
                                       phase[index - 1:index + 1]))
            return 180.0 + phase_at, crossover
    raise MeasureError("the loop gain never crosses 0 dB downward in the sweep")


def worst_phase_margin(loops):
    """loops: iterable of (name, frequency, mag_db, phase_deg). Returns
    (margin_deg, crossover_hz, name) of the loop with the lowest margin."""
    worst = None
    for name, frequency, mag_db, phase_deg in loops:
        try:
            margin, crossover = phase_margin(frequency, mag_db, phase_deg)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        if worst is None or margin < worst[0]:
            worst = (margin, crossover, name)
    if worst is None:
        raise MeasureError("no loop given")
    return worst


# --------------------------------------------------------------------------
# Tones
# --------------------------------------------------------------------------

def tone_amplitudes(time, signal, tone_hz, harmonics=(1, 3)):
    """Peak amplitude of each harmonic of tone_hz, by a DFT at the exact bins.

    The record must hold a whole number of periods on a uniform step. A
    record whose last sample repeats the phase of the first is accepted
    too, with that last sample dropped.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) < 8:
        raise MeasureError(f"{len(time)} samples are too few for a tone")
    _increasing(time, "time")

    steps = np.diff(time)
    step = steps.mean()
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise MeasureError("time step is not uniform (use linearize or a fixed step)")
    if 1.0 / (step * tone_hz) <= 2 * max(harmonics):
        raise MeasureError("time step too coarse for the harmonics asked for")

    periods_closed = (len(time) - 1) * step * tone_hz
    periods_open = len(time) * step * tone_hz
    if periods_closed >= 1 and abs(periods_closed - round(periods_closed)) < 1e-3:
        time, signal = time[:-1], signal[:-1]
    elif periods_open >= 1 and abs(periods_open - round(periods_open)) < 1e-3:
        pass
    else:
        raise MeasureError(f"record spans {periods_closed:.4f} periods, not a whole number")

    phase = 2.0 * math.pi * tone_hz * (time - time[0])
    amplitudes = []
    for harmonic in harmonics:
        bin_value = np.sum(signal * np.exp(-1j * harmonic * phase))
        amplitudes.append(float(2.0 * abs(bin_value) / len(signal)))
    return amplitudes


def tone_figures(time, vout, vin, tone_hz=5e6):
    """hd3_dbc, vout_mvppd and gain_db of a differential tone."""
    out_first, out_third = tone_amplitudes(time, vout, tone_hz, (1, 3))
    (in_first,) = tone_amplitudes(time, vin, tone_hz, (1,))
    if out_first == 0 or in_first == 0:
        raise MeasureError("no fundamental in the record")
    if out_third == 0:
        raise MeasureError("third harmonic is exactly zero")
    return {
        "hd3_dbc":    20.0 * math.log10(out_third / out_first),
        "vout_mvppd": 2.0 * out_first * 1e3,
        "gain_db":    20.0 * math.log10(out_first / in_first),
    }


# --------------------------------------------------------------------------
# Trim DACs
# --------------------------------------------------------------------------

def dac_steps(code, current, split):
    """Every one-code step of a DAC in LSB of its own part.

    The LSB below the split is (I(split) - I(0)) / split and above it
    (I(top) - I(split)) / (top - split), because the two parts may have
    different units. The step from split - 1 to split counts in the lower
    part. Returns the steps and whether each lies in the upper part.
    """
    code = np.asarray(code, dtype=float)
    current = np.asarray(current, dtype=float)
    if code.shape != current.shape or len(code) < 4:
        raise MeasureError("a DAC sweep needs one current per code, four or more codes")
    if not np.array_equal(code, np.arange(len(code))):
        raise MeasureError("DAC sweep codes are not 0, 1, 2 and so on")
    if isinstance(split, bool) or split != int(split) or not 0 < split < len(code) - 1:
        raise MeasureError(f"split code {split} is not inside the sweep")
    split = int(split)
    low = (current[split] - current[0]) / split
    high = (current[-1] - current[split]) / (len(code) - 1 - split)
    if not (low > 0 and high > 0):
        raise MeasureError("DAC current does not rise from code 0 to the split and on to "
                           "the top")
    steps = np.diff(current)
    upper = np.arange(len(steps)) >= split
    return np.where(upper, steps / high, steps / low), upper


def largest_step_db(steps, upper, slope_low_db, slope_high_db):
    """Largest one-code change in dB, each step in LSB times the chain's dB
    per code in its part."""
    steps = np.asarray(steps, dtype=float)
    upper = np.asarray(upper, dtype=bool)
    if steps.shape != upper.shape or steps.size == 0:
        raise MeasureError("one part flag per DAC step is needed")
    slopes = np.where(upper, abs(slope_high_db), abs(slope_low_db))
    return float(np.max(np.abs(steps) * slopes))


def slope_per_code(code, gain_db, centre=512):
    """The chain's dB per code just below and just above the centre, from
    its gain at centre - n, centre and centre + n."""
    code = np.asarray(code, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if code.shape != (3,) or gain_db.shape != (3,):
        raise MeasureError("three chain gains, below, at and above the centre, are needed")
    span = centre - code[0]
    if not (span > 0 and code[1] == centre and code[2] == centre + span):
        raise MeasureError(f"chain codes {code.tolist()} are not evenly placed about {centre}")
    return (gain_db[1] - gain_db[0]) / span, (gain_db[2] - gain_db[1]) / span


# --------------------------------------------------------------------------
# Start-up
# --------------------------------------------------------------------------

def settling_time(time, currents, start, band=0.01):
    """Time after start until every current stays within band of its final
    value (its last sample) for the rest of the record.

    currents: dict of name to array. A current that settles only in the
    last tenth of the record after start is refused, because its last
    sample then cannot be trusted as its final value.
    """
    time = np.asarray(time, dtype=float)
    if len(time) < 3:
        raise MeasureError("too few samples for a settling time")
    _increasing(time, "time")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the record")
    if not currents:
        raise MeasureError("no current to settle")

    latest = start
    for name, values in currents.items():
        values = np.asarray(values, dtype=float)
        final = values[-1]
        if final == 0:
            raise MeasureError(f"{name}: final value is zero")
        deviation = np.abs(values - final)
        limit = band * abs(final)

        outside = np.flatnonzero(deviation > limit)
        if len(outside) == 0:
            continue
        index = outside[-1]
        settled = time[index] + ((deviation[index] - limit)
                                 / (deviation[index] - deviation[index + 1])
                                 * (time[index + 1] - time[index]))
        if settled > time[-1] - 0.1 * (time[-1] - start):
            raise MeasureError(f"{name}: still outside {band:.0%} of its final value "
                               f"at the end of the record")
        latest = max(latest, settled)
    return float(latest - start)

# --------------------------------------------------------------------------
# test_measure.py   Known-answer tests of the bench measurements
# --------------------------------------------------------------------------

import math

import numpy as np
import pytest

import measure
from conftest import write_dat
from measure import MeasureError


def log_sweep(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def one_pole_db(frequency, pole_hz):
    return -10 * np.log10(1 + (frequency / pole_hz) ** 2)


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

def test_table_reads_ngspice_layout(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency       mag_db          phase_deg      \n"
                    " 1.00000000e+05 -1.71452555e-06 -3.59999953e-02 \n"
                    " 3.16227766e+05 -1.71452251e-05 -1.13841846e-01 \n")
    table = measure.read_table(path, ["frequency", "mag_db", "phase_deg"])
    assert list(table) == ["frequency", "mag_db", "phase_deg"]
    assert table["frequency"][1] == pytest.approx(3.16227766e5)
    assert table["phase_deg"][0] == pytest.approx(-3.59999953e-2)


def test_table_accepts_repeated_scale(tmp_path):
    path = tmp_path / "law.dat"
    path.write_text(" x               x               gain_db        \n"
                    " 0.00000000e+00  0.00000000e+00  1.00000000e+00 \n"
                    " 5.00000000e-01  5.00000000e-01  2.00000000e+00 \n")
    table = measure.read_table(path, ["x", "gain_db"])
    assert list(table["x"]) == [0.0, 0.5]


def test_table_refuses_complex_vector(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency       v(out)          v(out)         \n"
                    " 1.00000000e+05  9.99999605e-01 -6.28318283e-04 \n"
                    " 3.16227766e+05  9.99996052e-01 -1.98690981e-03 \n")
    with pytest.raises(MeasureError, match="twice"):
        measure.read_table(path)


def test_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        measure.read_table(tmp_path / "absent.dat")


def test_table_missing_column(tmp_path):
    path = write_dat(tmp_path / "bw.dat", {"frequency": [1e6, 2e6], "mag": [0.0, -1.0]})
    with pytest.raises(MeasureError, match="no column 'mag_db'"):
        measure.read_table(path, ["frequency", "mag_db"])


@pytest.mark.parametrize("row", [
    " 2.00000000e+06  abc \n",
    " 2.00000000e+06  nan \n",
    " 2.00000000e+06  inf \n",
    " 2.00000000e+06 \n",
])
def test_table_garbled_row(tmp_path, row):
    path = tmp_path / "bw.dat"
    path.write_text(" frequency       mag_db         \n"
                    " 1.00000000e+06  0.00000000e+00 \n" + row)
    with pytest.raises(MeasureError):
        measure.read_table(path, ["frequency", "mag_db"])


def test_table_without_header(tmp_path):
    path = tmp_path / "bw.dat"
    path.write_text(" 1.00000000e+06  0.00000000e+00 \n"
                    " 2.00000000e+06 -1.00000000e+00 \n")
    with pytest.raises(MeasureError, match="header"):
        measure.read_table(path)


def test_table_too_few_rows(tmp_path):
    path = write_dat(tmp_path / "law.dat", {"x": [0.0, 1.0], "gain_db": [0.0, 40.0]})
    with pytest.raises(MeasureError, match="rows"):
        measure.read_table(path, min_rows=3)


# --------------------------------------------------------------------------
# Gain law, drift and span
# --------------------------------------------------------------------------

def test_gain_law_known_line_and_bow():
    x = np.arange(9) / 8
    bow = np.zeros(9)
    bow[4] = 0.9
    figures = measure.gain_law(x, -1.0 + 42.0 * x + bow)

    # a single bump of b at the middle of nine points leaves a residual of
    # b * (1 - 1/9) there, which is the largest one
    assert figures["error_db"] == pytest.approx(0.9 * 8 / 9, rel=1e-9)
    assert figures["slope_db"] == pytest.approx(42.0, rel=1e-9)
    assert figures["gain_low_db"] == pytest.approx(-1.0)
    assert figures["gain_high_db"] == pytest.approx(41.0)
    assert figures["gain_0_db"] == pytest.approx(-1.0)
    assert figures["gain_half_db"] == pytest.approx(20.0 + 0.9)
    assert figures["gain_1_db"] == pytest.approx(41.0)


def test_gain_law_falling_slope_keeps_sign():
    x = np.arange(9) / 8
    figures = measure.gain_law(x, 40.0 - 40.0 * x)
    assert figures["slope_db"] == pytest.approx(-40.0)
    assert figures["error_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain_low_db"] == pytest.approx(40.0)


def test_gain_law_needs_the_named_points():
    x = np.linspace(0.1, 0.9, 9)
    with pytest.raises(MeasureError, match="x = 0"):
        measure.gain_law(x, 40 * x)


def test_gain_law_refuses_unsorted_points():
    with pytest.raises(MeasureError, match="increasing"):
        measure.gain_law([0.0, 1.0, 0.5], [0.0, 40.0, 20.0])


@pytest.mark.parametrize("worst_cold", [True, False])
def test_drift_picks_largest_either_side(worst_cold):
    room = np.array([0.0, 10.0, 20.0, 30.0])
    small = room + np.array([0.1, -0.2, 0.1, 0.0])
    large = room + np.array([0.0, 0.3, -0.7, 0.2])
    cold, hot = (large, small) if worst_cold else (small, large)
    assert measure.gain_drift(cold, room, hot) == pytest.approx(0.7)


def test_span_of_straight_law_then_flat_top():
    x = np.arange(21) / 16
    gain = np.minimum(40.0 * x, 40.0)
    span = measure.linear_span(x, gain, 1.0)

    assert span == pytest.approx(40.0)
    assert measure.linear_span(x, 40.0 * x, 1.0) == pytest.approx(50.0)


def test_span_tolerance_is_one_db():
    x = np.arange(21) / 16
    ripple = np.where(np.arange(21) % 2 == 0, 1.0, -1.0)
    assert measure.linear_span(x, 40.0 * x + 0.45 * ripple, 1.0) == pytest.approx(50.0)

    # with a ripple of 1.2 dB every run of three points misses its own line
    # by 1.6 dB, so only neighbours remain and the widest one climbs from a
    # low point to a high one
    assert measure.linear_span(x, 40.0 * x + 1.2 * ripple, 1.0) == pytest.approx(
        40.0 / 16 + 2.4)


def test_span_finds_run_past_a_glitch():
    x = np.arange(21) / 16
    gain = 32.0 * x
    gain[2] += 5.0
    span = measure.linear_span(x, gain, 1.0)
    assert span == pytest.approx(32.0 * (x[-1] - x[3]))


# --------------------------------------------------------------------------
# Corners of the frequency response
# --------------------------------------------------------------------------

def exact_upper(pole_hz, reference_hz=5e6):
    ratio = 10 ** 0.3 * (1 + (reference_hz / pole_hz) ** 2) - 1
    return pole_hz * math.sqrt(ratio)


def test_upper_corner_one_pole_80mhz():
    frequency = log_sweep(1e5, 2e9, 20)
    corner = measure.upper_corner(frequency, one_pole_db(frequency, 80e6))
    assert corner == pytest.approx(exact_upper(80e6), rel=5e-3)
    assert corner == pytest.approx(80e6, rel=1e-2)


def test_upper_corner_relative_to_gain_at_5mhz():
    frequency = log_sweep(1e5, 2e9, 20)
    corner = measure.upper_corner(frequency, 37.0 + one_pole_db(frequency, 80e6))
    assert corner == pytest.approx(exact_upper(80e6), rel=5e-3)


def test_upper_corner_skips_peaking():
    frequency = log_sweep(1e5, 2e9, 40)
    peak = 3.0 * np.exp(-((np.log10(frequency) - np.log10(30e6)) / 0.15) ** 2)
    corner = measure.upper_corner(frequency, one_pole_db(frequency, 80e6) + peak)
    assert corner > 60e6


def test_upper_corner_without_crossing():
    frequency = log_sweep(1e5, 2e9, 20)
    with pytest.raises(MeasureError, match="no -3 dB point"):
        measure.upper_corner(frequency, one_pole_db(frequency, 5e9))


def test_upper_corner_needs_5mhz_in_sweep():
    frequency = log_sweep(1e7, 2e9, 20)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.upper_corner(frequency, one_pole_db(frequency, 80e6))


def test_lower_corner_one_zero_20khz():
    frequency = log_sweep(1e3, 50e6, 20)
    mag_db = 10 * np.log10(frequency ** 2 / (frequency ** 2 + 20e3 ** 2))
    corner = measure.lower_corner(frequency, mag_db)
    reference = 1 / (1 + (20e3 / 5e6) ** 2)
    exact = 20e3 / math.sqrt(reference * 10 ** 0.3 - 1)
    assert corner == pytest.approx(exact, rel=5e-3)
    assert corner == pytest.approx(20e3, rel=1e-2)


def test_lower_corner_is_highest_below_5mhz():
    frequency = log_sweep(1e3, 50e6, 40)
    mag_db = 10 * np.log10(frequency ** 2 / (frequency ** 2 + 20e3 ** 2))
    dip = -6.0 * np.exp(-((np.log10(frequency) - np.log10(500e3)) / 0.1) ** 2)
    upper_flank = 500e3 * 10 ** (0.1 * math.sqrt(math.log(2)))
    assert measure.lower_corner(frequency, mag_db + dip) == pytest.approx(upper_flank, rel=2e-2)


def test_lower_corner_without_crossing():
    frequency = log_sweep(1e3, 50e6, 20)
    with pytest.raises(MeasureError, match="below"):
        measure.lower_corner(frequency, np.zeros_like(frequency))


# --------------------------------------------------------------------------
# Loop stability
# --------------------------------------------------------------------------

def two_pole_loop(frequency, dc_gain, first_hz, second_hz, sign=1.0):
    response = sign * dc_gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))
    return 20 * np.log10(np.abs(response)), np.degrees(np.unwrap(np.angle(response)))


def two_pole_margin(dc_gain, first_hz, second_hz):
    # |T| = 1 is a quadratic in u = f^2
    a = 1 / (first_hz ** 2 * second_hz ** 2)
    b = 1 / first_hz ** 2 + 1 / second_hz ** 2
    u = (-b + math.sqrt(b * b - 4 * a * (1 - dc_gain ** 2))) / (2 * a)
    crossover = math.sqrt(u)
    margin = 180 - math.degrees(math.atan(crossover / first_hz) + math.atan(crossover / second_hz))
    return margin, crossover


def test_two_pole_loop_margin():
    frequency = log_sweep(1e2, 1e10, 50)
    mag_db, phase_deg = two_pole_loop(frequency, 1000.0, 1e4, 30e6)
    margin, crossover = measure.phase_margin(frequency, mag_db, phase_deg)
    exact_margin, exact_crossover = two_pole_margin(1000.0, 1e4, 30e6)
    assert margin == pytest.approx(exact_margin, abs=0.3)
    assert crossover == pytest.approx(exact_crossover, rel=5e-3)
    assert 60 < margin < 80


def test_integrator_loop_margin():
    frequency = log_sweep(1e2, 1e10, 50)
    response = 20e6 / (1j * frequency) / (1 + 1j * frequency / 40e6)
    mag_db = 20 * np.log10(np.abs(response))
    phase_deg = np.degrees(np.unwrap(np.angle(response)))
    margin, _ = measure.phase_margin(frequency, mag_db, phase_deg)
    u = (-1 + math.sqrt(1 + 4 * (20e6 / 40e6) ** 2)) / (2 / 40e6 ** 2)
    assert margin == pytest.approx(90 - math.degrees(math.atan(math.sqrt(u) / 40e6)), abs=0.3)


@pytest.mark.parametrize("turn", [-360.0, 0.0, 360.0])
def test_margin_ignores_whole_turns(turn):
    frequency = log_sweep(1e2, 1e10, 50)
    mag_db, phase_deg = two_pole_loop(frequency, 1000.0, 1e4, 30e6)
    margin, _ = measure.phase_margin(frequency, mag_db, phase_deg + turn)
    assert margin == pytest.approx(two_pole_margin(1000.0, 1e4, 30e6)[0], abs=0.3)


@pytest.mark.parametrize("start_deg", [-180.0, 180.0])
def test_positive_feedback_loop_fails(start_deg):
    frequency = log_sweep(1e2, 1e10, 50)
    mag_db, phase_deg = two_pole_loop(frequency, 1000.0, 1e4, 30e6)
    margin, _ = measure.phase_margin(frequency, mag_db, phase_deg + start_deg)
    assert margin == pytest.approx(two_pole_margin(1000.0, 1e4, 30e6)[0] - 180.0, abs=0.3)
    assert margin < 0


def test_wrapped_phase_is_unwrapped():
    frequency = log_sweep(1e2, 1e10, 50)
    response = 1e5 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6) ** 2)
    mag_db = 20 * np.log10(np.abs(response))
    wrapped = np.degrees(np.angle(response))
    margin, _ = measure.phase_margin(frequency, mag_db, wrapped)
    unwrapped, _ = measure.phase_margin(frequency, mag_db, np.degrees(np.unwrap(np.angle(response))))
    assert margin == pytest.approx(unwrapped)
    assert margin < 0


def test_loop_without_crossover():
    frequency = log_sweep(1e2, 1e10, 50)
    mag_db, phase_deg = two_pole_loop(frequency, 0.5, 1e4, 30e6)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.phase_margin(frequency, mag_db, phase_deg)


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_loop_in_both_orders(worst_first):
    frequency = log_sweep(1e2, 1e10, 50)
    good = ("good", frequency, *two_pole_loop(frequency, 1000.0, 1e4, 100e6))
    poor = ("poor", frequency, *two_pole_loop(frequency, 1000.0, 1e4, 10e6))
    loops = [poor, good] if worst_first else [good, poor]
    margin, crossover, name = measure.worst_phase_margin(loops)
    exact_margin, exact_crossover = two_pole_margin(1000.0, 1e4, 10e6)
    assert name == "poor"
    assert margin == pytest.approx(exact_margin, abs=0.3)
    assert crossover == pytest.approx(exact_crossover, rel=5e-3)


# --------------------------------------------------------------------------
# Tones
# --------------------------------------------------------------------------

def tone_record(periods=4, per_period=200, closed=True, tone_hz=5e6):
    count = periods * per_period + (1 if closed else 0)
    time = 1e-6 + np.arange(count) / (per_period * tone_hz)
    return time, 2 * math.pi * tone_hz * time


@pytest.mark.parametrize("closed", [True, False])
def test_tone_with_one_percent_third(closed):
    time, phase = tone_record(closed=closed)
    vin = 0.05 * np.sin(phase + 0.3)
    vout = 0.5 * np.sin(phase + 1.1) + 0.005 * np.cos(3 * phase + 0.4) + 0.02
    figures = measure.tone_figures(time, vout, vin)
    assert figures["hd3_dbc"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["vout_mvppd"] == pytest.approx(1000.0, rel=1e-9)
    assert figures["gain_db"] == pytest.approx(20.0, abs=1e-9)


def test_tone_second_harmonic_is_not_third():
    time, phase = tone_record()
    vout = np.sin(phase) + 0.1 * np.sin(2 * phase) + 0.001 * np.sin(3 * phase)
    figures = measure.tone_figures(time, vout, np.sin(phase))
    assert figures["hd3_dbc"] == pytest.approx(-60.0, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-9)


def test_tone_refuses_partial_period():
    time, phase = tone_record()
    keep = slice(0, len(time) - 50)
    with pytest.raises(MeasureError, match="whole number"):
        measure.tone_figures(time[keep], np.sin(phase[keep]), np.sin(phase[keep]))


def test_tone_refuses_uneven_step():
    time, phase = tone_record()
    time = time.copy()
    time[10] += 0.3 * (time[11] - time[10])
    with pytest.raises(MeasureError, match="uniform"):
        measure.tone_figures(time, np.sin(phase), np.sin(phase))


def test_tone_refuses_too_few_samples():
    time, phase = tone_record(periods=1, per_period=5)
    with pytest.raises(MeasureError):
        measure.tone_figures(time, np.sin(phase), np.sin(phase))


# --------------------------------------------------------------------------
# Trim DACs
# --------------------------------------------------------------------------

def split_dac(split=4, low=14e-9, high=6e-9, top=9):
    code = np.arange(top + 1)
    return code, low * np.minimum(code, split) + high * np.maximum(code - split, 0)


def test_dac_steps_in_lsb_of_each_part():
    code, current = split_dac()
    current[6] += 3e-9
    current[2] += 7e-9
    steps, upper = measure.dac_steps(code, current, 4)
    assert steps == pytest.approx([1, 1.5, 0.5, 1, 1, 1.5, 0.5, 1, 1])
    assert upper.tolist() == [False] * 4 + [True] * 5


def test_dac_step_onto_the_split_counts_below_it():
    # 28 nA onto code 4 is 1.6 LSB of 17.5 nA below the split, not 4.7 of 6 nA
    code, current = split_dac()
    current[4:] += 14e-9
    steps, upper = measure.dac_steps(code, current, 4)
    assert steps == pytest.approx([0.8, 0.8, 0.8, 1.6, 1, 1, 1, 1, 1])
    assert not upper[3] and upper[4]


def test_dac_steps_keep_a_falling_step_negative():
    code, current = split_dac()
    current[2] += 21e-9
    steps, _ = measure.dac_steps(code, current, 4)
    assert steps[:3] == pytest.approx([1, 2.5, -0.5])


@pytest.mark.parametrize("split", [0, 9, 10, 2.5, True])
def test_dac_steps_refuse_a_split_outside(split):
    code, current = split_dac()
    with pytest.raises(MeasureError, match="split code"):
        measure.dac_steps(code, current, split)


def test_dac_steps_refuse_bad_sweeps():
    code, current = split_dac()
    with pytest.raises(MeasureError, match="does not rise"):
        measure.dac_steps(code, -current, 4)
    with pytest.raises(MeasureError, match="one current per code"):
        measure.dac_steps(code, current[:-1], 4)
    with pytest.raises(MeasureError, match="not 0, 1, 2"):
        measure.dac_steps(code + 1, current, 4)


@pytest.mark.parametrize("low, high, expected", [(0.1, 0.2, 0.4), (0.2, 0.1, 0.6),
                                                 (-0.2, 0.1, 0.6)])
def test_largest_step_db_in_either_order(low, high, expected):
    steps = np.array([1.0, -3.0, 2.0, 1.0])
    upper = np.array([False, False, True, True])
    assert measure.largest_step_db(steps, upper, low, high) == pytest.approx(expected)
    with pytest.raises(MeasureError, match="part flag"):
        measure.largest_step_db(steps, upper[:3], low, high)


def test_slope_per_code_either_side_of_the_middle():
    low, high = measure.slope_per_code([160, 192, 224], [30.0, 33.2, 36.56], 192)
    assert (low, high) == pytest.approx((0.1, 0.105))
    low, high = measure.slope_per_code([480, 512, 544], [36.8, 40.0, 43.2], 512)
    assert (low, high) == pytest.approx((0.1, 0.1))
    with pytest.raises(MeasureError, match="not evenly placed"):
        measure.slope_per_code([480, 512, 560], [36.8, 40.0, 43.2], 512)
    with pytest.raises(MeasureError, match="three chain gains"):
        measure.slope_per_code([480, 512], [36.8, 40.0], 512)


# --------------------------------------------------------------------------
# Start-up
# --------------------------------------------------------------------------

def test_settling_of_two_currents():
    time = np.linspace(0, 20e-6, 20001)
    ramp_end = 2e-6
    after = np.clip(time - ramp_end, 0, None)
    fast = 100e-6 * (1 - np.exp(-after / 0.5e-6))
    slow = -40e-6 * (1 - np.exp(-after / 1e-6))
    settle = measure.settling_time(time, {"fast": fast, "slow": slow}, ramp_end)
    assert settle == pytest.approx(1e-6 * math.log(100), rel=1e-3)

    swapped = measure.settling_time(time, {"slow": slow, "fast": fast}, ramp_end)
    assert swapped == pytest.approx(settle)


def test_settling_with_overshoot_counts_last_exit():
    time = np.linspace(0, 10e-6, 10001)
    current = 1e-3 * np.ones_like(time)
    current[(time > 3e-6) & (time < 4e-6)] = 1.05e-3
    settle = measure.settling_time(time, {"bias": current}, 1e-6)
    assert settle == pytest.approx(3e-6, abs=2e-9)


def test_settling_refuses_zero_final():
    time = np.linspace(0, 10e-6, 101)
    current = np.exp(-time / 1e-6)
    current[-1] = 0.0
    with pytest.raises(MeasureError, match="zero"):
        measure.settling_time(time, {"bias": current}, 1e-6)


def test_settling_refuses_current_still_moving():
    time = np.linspace(0, 10e-6, 1001)
    current = 1e-4 * (1 + time / 1e-6)
    with pytest.raises(MeasureError, match="still outside"):
        measure.settling_time(time, {"bias": current}, 1e-6)


def test_phase_margin_of_a_loop_with_a_zero_at_low_frequency():
    # A slow path that cancels the loop at DC gives two zeros at 10 Hz, so the
    # loop gain starts far below 0 dB with nearly 180 deg of lead, then has the same
    # two poles as the reference loop. The margin must not move by a turn.
    frequency = np.logspace(0, 10, 1001)
    s = 1j * frequency
    response = (1000.0 * (s / 10.0) ** 2 / (1 + s / 10.0) ** 2
                / ((1 + s / 1e4) * (1 + s / 30e6)))
    mag_db = 20 * np.log10(np.abs(response))
    for start_turn in (0.0, 360.0, -360.0):
        phase_deg = np.degrees(np.unwrap(np.angle(response))) + start_turn
        margin, _ = measure.phase_margin(frequency, mag_db, phase_deg)
        assert margin == pytest.approx(two_pole_margin(1000.0, 1e4, 30e6)[0], abs=0.5)

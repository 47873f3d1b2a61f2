# --------------------------------------------------------------------------
# test_model.py   Known answers of the gain model and its bench
# --------------------------------------------------------------------------

import math
import sys

import numpy as np
import pytest

from conftest import ROOT, write_dat

sys.path.insert(0, ROOT)

from measure import MeasureError                        # noqa: E402
from model import bench, gain                           # noqa: E402
from model.gain import ModelError                       # noqa: E402


# --------------------------------------------------------------------------
# Generator and servo
# --------------------------------------------------------------------------

def test_veb_difference_of_a_known_ratio():
    # 18 mV at V_T = 25.865 mV is a ratio of exp(0.6959) = 2.0056, and the
    # ratio taken the other way round is -18 mV
    V_T = gain.thermal_voltage(27.0)
    assert V_T == pytest.approx(25.865e-3, rel=1e-4)
    assert gain.veb_difference(1e-6, 2.0056e-6, V_T) == pytest.approx(18e-3, rel=1e-3)
    assert gain.veb_difference(2.0056e-6, 1e-6, V_T) == pytest.approx(-18e-3, rel=1e-3)


def test_ratio_and_target():
    assert gain.ratio(2e-6, 10e-6) == pytest.approx(5.0)
    # V_b = 0.12 V over V_a = 0.03 V is 4, and a servo offset of +1 mV
    # lowers it by 1/30 where -1 mV raises it as much
    assert gain.servo_target(0.03, 0.12, 0.0) == pytest.approx(4.0)
    assert gain.servo_target(0.03, 0.12, 1e-3) == pytest.approx(3.9667, abs=1e-4)
    assert gain.servo_target(0.03, 0.12, -1e-3) == pytest.approx(4.0333, abs=1e-4)


def test_servo_target_rejects_bad_inputs():
    with pytest.raises(ModelError, match="V_a must be positive"):
        gain.servo_target(0.0, 0.12, 0.0)
    with pytest.raises(ModelError, match="V_os holds a value that is not finite"):
        gain.servo_target(0.03, 0.12, float("nan"))


def test_target_with_trims():
    # V_ti = 6 mV leaves 24 mV at the input, so 0.12 V needs a gain of 5; an
    # output shift of -12 mV asks 0.132 V of the replica, a gain of 4.4
    assert gain.servo_target(0.03, 0.12, 0.0, V_ti=6e-3) == pytest.approx(5.0)
    assert gain.servo_target(0.03, 0.12, 0.0, V_to=-12e-3) == pytest.approx(4.4)
    assert gain.servo_target(0.03, 0.12, 0.0, V_ti=-6e-3) == pytest.approx(3.3333, abs=1e-4)
    assert gain.servo_target(0.03, 0.12, 0.0, V_to=12e-3) == pytest.approx(3.6)
    assert gain.servo_target(0.03, 0.12, 1e-3, 6e-3, -12e-3) == pytest.approx(131e-3 / 24e-3)


def test_target_with_trims_rejects_a_reversed_input():
    with pytest.raises(ModelError, match="V_a - V_ti must be positive"):
        gain.servo_target(0.03, 0.12, 0.0, V_ti=0.03)
    with pytest.raises(ModelError, match="V_to holds a value that is not finite"):
        gain.servo_target(0.03, 0.12, 0.0, V_to=float("nan"))


def test_ratio_rejects_zero_and_nan():
    with pytest.raises(ModelError):
        gain.ratio(0.0, 1e-6)
    with pytest.raises(ModelError):
        gain.ratio(float("nan"), 1e-6)


def test_servo_on_made_up_replica_curve():
    # A = 2 vgain^2 meets a target of 2 at vgain = 1 exactly, on the cubic
    vgain = np.linspace(0.5, 1.5, 11)
    assert gain.servo_vgain(vgain, 2 * vgain ** 2, 2.0, 0.5, 1.5) == \
        pytest.approx(1.0, abs=1e-9)
    assert gain.servo_vgain(vgain, 2 * vgain ** 2, 3.0, 0.55, 1.45) == \
        pytest.approx(math.sqrt(1.5), abs=1e-6)


def test_servo_rests_on_its_clamps():
    # A = vgain runs from 0.5 to 1.5, so a target of 2 leaves the servo on
    # its upper clamp and 0.1 leaves it on its lower clamp
    vgain = np.linspace(0.5, 1.5, 11)
    assert gain.servo_vgain(vgain, vgain, 2.0, 0.63, 1.37) == pytest.approx(1.37)
    assert gain.servo_vgain(vgain, vgain, 0.1, 0.63, 1.37) == pytest.approx(0.63)
    # a crossing between a clamp and the next sweep point
    assert gain.servo_vgain(vgain, vgain, 0.65, 0.63, 1.37) == pytest.approx(0.65)
    assert gain.servo_vgain(vgain, vgain, 1.36, 0.63, 1.37) == pytest.approx(1.36)


def test_servo_clamps_outside_the_sweep_fail():
    vgain = np.linspace(0.5, 1.5, 11)
    with pytest.raises(ModelError, match="not inside the sweep"):
        gain.servo_vgain(vgain, vgain, 1.0, 0.4, 1.4)
    with pytest.raises(ModelError, match="not inside the sweep"):
        gain.servo_vgain(vgain, vgain, 1.0, 1.4, 1.2)


def test_servo_takes_the_first_crossing():
    # rises through 2 at vgain = 0.8, falls back, and crosses again at 1.4
    vgain = np.linspace(0.5, 1.5, 11)
    curve = np.array([0.5, 1.0, 1.5, 2.5, 3.0, 1.0, 1.2, 1.4, 1.6, 2.4, 2.8])
    assert gain.servo_vgain(vgain, curve, 2.0, 0.5, 1.5) == pytest.approx(0.75, abs=0.02)
    # and above the lower clamp, the crossing after it
    assert gain.servo_vgain(vgain, curve, 2.0, 1.05, 1.5) == pytest.approx(1.35, abs=0.05)


# --------------------------------------------------------------------------
# Cells and chain
# --------------------------------------------------------------------------

def test_cell_gain_interpolates_a_cubic_exactly():
    grid = np.linspace(1.0, 1.2, 6)
    curve = 100 * (grid - 1.1) ** 3 + 40 * grid - 45
    vgain = 1.137
    assert gain.A(vgain, grid, curve) == pytest.approx(
        100 * (vgain - 1.1) ** 3 + 40 * vgain - 45, abs=1e-9)
    with pytest.raises(ModelError, match="outside the cell sweep"):
        gain.A(1.3, grid, curve)


def test_chain_from_three_known_cell_gains():
    # 2, 3 and 4 in amplitude is 27.60 dB, with no pole and no loop
    stages = [gain.stage_gain(20 * math.log10(value), 1e30, 5e6) for value in (2, 3, 4)]
    assert gain.chain_gain_db(0.0, stages) == pytest.approx(20 * math.log10(24), abs=1e-9)
    assert gain.chain_gain_db(-6.0206, stages) == pytest.approx(20 * math.log10(12),
                                                                abs=1e-3)


def test_stage_pole_takes_3_db_at_the_pole():
    A = gain.stage_gain(10.0, 5e6, 5e6)
    assert 20 * math.log10(abs(A)) == pytest.approx(10.0 - 3.0103, abs=1e-4)
    assert math.degrees(np.angle(A)) == pytest.approx(-45.0)


def test_offset_loop_path_sign():
    # H A_2 A_3 = -1 is negative feedback and halves the gain, +0.5 doubles it
    stages = [gain.stage_gain(0.0, 1e30, 5e6)] * 3
    assert gain.chain_gain_db(0.0, stages, -1.0) == pytest.approx(-6.0206, abs=1e-4)
    assert gain.chain_gain_db(0.0, stages, 0.5) == pytest.approx(6.0206, abs=1e-4)


def test_gain_error_in_both_orders():
    model = np.array([3.0, 1.0, 2.0, 2.0])
    first = np.array([2.0, 1.1, 2.0, 2.05])
    assert gain.gain_error_db(model, first) == pytest.approx(1.0)
    model_last = np.array([1.0, 2.0, 2.0, -4.0])
    last = np.array([1.1, 2.0, 2.05, -3.0])
    assert gain.gain_error_db(model_last, last) == pytest.approx(1.0)
    assert gain.gain_error_db(last, model_last) == pytest.approx(1.0)


def test_gain_error_rejects_bad_lists():
    with pytest.raises(ModelError):
        gain.gain_error_db([1.0, 2.0], [1.0])
    with pytest.raises(ModelError):
        gain.gain_error_db([1.0, float("nan")], [1.0, 2.0])
    with pytest.raises(ModelError):
        gain.gain_error_db([], [])


# --------------------------------------------------------------------------
# Trims
# --------------------------------------------------------------------------

UNIT      = 6e-9
UNIT_LOW  = 14e-9
SPLIT     = 256
STEPS_LOW = UNIT_LOW * 2.0 ** np.arange(7)
STEPS     = UNIT * 2.0 ** np.arange(7)


def linear(code, unit_low=UNIT_LOW, unit_high=UNIT, split=SPLIT):
    """A DAC of one unit below the split and another from there up, zero at
    code 512."""
    def above_zero(code):
        return unit_low * min(code, split) + unit_high * max(code - split, 0)
    return above_zero(code) - above_zero(512)


LEVELS = np.array([linear(128 * m) for m in range(8)])


def test_trim_probe_codes():
    assert gain.trim_probe_codes() == [
        0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 257, 258, 260, 264, 272, 288, 320, 384,
        512, 513, 514, 516, 520, 528, 544, 576, 640, 768, 896]


def test_dac_current_adds_the_level_and_the_low_bits():
    # code 5 is 5 units of 14 nA on level 0, code 300 is 44 units of 6 nA on
    # level 256, 512 below the centre at 14 nA and 6 nA
    assert gain.dac_current(5, LEVELS, STEPS_LOW, STEPS, SPLIT) == pytest.approx(-5050e-9)
    assert gain.dac_current(255, LEVELS, STEPS_LOW, STEPS, SPLIT) == pytest.approx(-1550e-9)
    assert gain.dac_current(256, LEVELS, STEPS_LOW, STEPS, SPLIT) == pytest.approx(-1536e-9)
    assert gain.dac_current(300, LEVELS, STEPS_LOW, STEPS, SPLIT) == pytest.approx(-1272e-9)
    assert gain.dac_current(1023, LEVELS, STEPS_LOW, STEPS, SPLIT) == pytest.approx(3066e-9)
    for code in range(1024):
        assert gain.dac_current(code, LEVELS, STEPS_LOW, STEPS, SPLIT) == \
            pytest.approx(linear(code), abs=1e-15)


def test_dac_current_takes_the_steps_of_its_side_of_the_split():
    # the same tables split at 512 put code 300's low bits on 14 nA
    assert gain.dac_current(300, LEVELS, STEPS_LOW, STEPS, 512) == pytest.approx(-920e-9)
    assert gain.dac_current(600, LEVELS, STEPS_LOW, STEPS, 512) == pytest.approx(528e-9)
    assert gain.dac_current(600, LEVELS, STEPS, STEPS_LOW, 512) == pytest.approx(1232e-9)


def test_dac_current_rejects_bad_codes_tables_and_splits():
    for code in (1024, -1, 2.5, "a", True, None):
        with pytest.raises(ModelError, match="not an integer from 0 to 1023"):
            gain.dac_current(code, LEVELS, STEPS_LOW, STEPS, SPLIT)
    with pytest.raises(ModelError, match="7 DAC segment levels, 8 expected"):
        gain.dac_current(3, LEVELS[:7], STEPS_LOW, STEPS, SPLIT)
    with pytest.raises(ModelError, match="6 and 7 DAC low-bit steps, 7 each expected"):
        gain.dac_current(3, LEVELS, STEPS_LOW[:6], STEPS, SPLIT)
    with pytest.raises(ModelError, match="not finite"):
        gain.dac_current(3, LEVELS, STEPS_LOW, np.append(STEPS[:6], np.nan), SPLIT)
    for split in (0, 200, 1024, 256.5, True, None, "256"):
        with pytest.raises(ModelError, match="is not a segment level"):
            gain.dac_current(3, LEVELS, STEPS_LOW, STEPS, split)


def test_trim_bits_of_the_centre_and_the_ends():
    assert gain.trim_bits(512).tolist() == [0] * 9 + [1]
    assert gain.trim_bits(511).tolist() == [1] * 9 + [0]
    assert gain.trim_bits(1023).sum() == 10


def test_input_trim_voltage_of_a_code():
    # code 600 of 6 nA units into 14 units of 640 ohm a side is 88.5 units
    # round the loop of 28 units, 5.71 mV; code 423 is as much the other way
    R = 14 * 640.0
    for code, sign in ((600, 1), (423, -1)):
        I_inn = (code - 512) * UNIT
        I_inp = (511 - code) * UNIT
        assert gain.input_trim_voltage(I_inn, I_inp, R, R) == pytest.approx(
            sign * 88.5 * UNIT * 28 * 640.0)
    with pytest.raises(ModelError, match="feed resistances must be positive"):
        gain.input_trim_voltage(1e-7, -1e-7, 0.0, R)


def test_trim_figures_of_known_laws():
    # the nominal law reads 20 dB and 0.38 dB; a 2 dB shallower slope with a
    # straight middle reads +0.4 dB, a 2 dB steeper one 1 dB higher -1.4 dB
    assert gain.trim_figures([-3.0, 20.38, 43.0]) == pytest.approx([20.0, 0.38])
    assert gain.trim_figures([-2.0, 20.0, 42.0]) == pytest.approx([20.0, 0.4])
    assert gain.trim_figures([-3.0, 20.0, 45.0]) == pytest.approx([21.0, -1.4])


def test_trim_figures_need_three_finite_gains():
    with pytest.raises(ModelError, match="2 gains from a trim evaluation, 3 expected"):
        gain.trim_figures([-3.0, 43.0])
    with pytest.raises(ModelError, match="not finite"):
        gain.trim_figures([-3.0, np.nan, 43.0])


# Gains at x = 0, 1/2 and 1 per input and output code, the input trim acting
# most at x = 1 and the output trim alike at every x
CHIP = np.array([[0.005, 0.04], [0.03, 0.042], [0.06, 0.04]])


def linear_chip(base, calls=None):
    def evaluate(code_in, code_out):
        if calls is not None:
            calls.append((code_in, code_out))
        return np.asarray(base) + CHIP @ (np.array([code_in, code_out]) - 512)
    return evaluate


def test_trim_search_on_a_linear_chip_in_both_directions():
    # the centre, two probes, then one Newton step onto the rounded solution
    targets = np.array([gain.TRIM_LEVEL, gain.TRIM_BLEND])
    found = []
    for base in ((-4.0, 18.0, 41.0), (-2.0, 21.5, 44.0)):
        evaluate = linear_chip(base)
        centre = gain.trim_figures(evaluate(512, 512))
        jacobian = np.column_stack([gain.trim_figures(evaluate(513, 512)) - centre,
                                    gain.trim_figures(evaluate(512, 513)) - centre])
        exact = 512 + np.linalg.solve(jacobian, targets - centre)
        trim = gain.trim_search(evaluate)
        assert (trim.code_in, trim.code_out) == tuple(int(round(c)) for c in exact)
        assert trim.evaluations == 4
        assert trim.miss_db < 0.08
        found.append((trim.code_in, trim.code_out))
    assert found[0][0] < 512 < found[0][1]
    assert found[1][1] < 512 < found[1][0]


def test_trim_search_lifts_the_input_code_off_the_clamp_at_most_four_times():
    calls = []
    linear = linear_chip((-3.0, 20.38, 43.0), calls)

    def evaluate(code_in, code_out):
        gains = linear(code_in, code_out)
        return np.array([gains[0], gains[1], 55.0]) if code_in > 300 else gains
    gain.trim_search(evaluate)
    assert calls[:6] == [(512, 512), (416, 512), (320, 512), (224, 512), (200, 512),
                         (224, 464)]

    calls.clear()

    def clamped(code_in, code_out):
        calls.append((code_in, code_out))
        return np.array([-3.0, 20.0, 55.0 + 0.01 * code_in])
    gain.trim_search(clamped)
    assert calls[:7] == [(512, 512), (416, 512), (320, 512), (224, 512), (128, 512),
                         (104, 512), (128, 464)]


def test_trim_search_halves_a_step_that_lands_on_the_clamp():
    # the exact solution, input 523 and output 478, lies above input code
    # 520, where the chip reads the clamp at x = 1, so the Newton step is
    # halved back and the clamped pair is never kept
    calls = []
    linear = linear_chip((-2.0, 21.5, 44.0), calls)

    def evaluate(code_in, code_out):
        gains = linear(code_in, code_out)
        return np.array([gains[0], gains[1], 55.0]) if code_in > 520 else gains
    trim = gain.trim_search(evaluate)
    landed = calls[3]
    assert landed == (523, 478)
    assert calls[4] == (517, 495)
    assert trim.code_in <= 520
    assert (trim.code_in, trim.code_out) != landed


def test_trim_probes_turn_round_before_code_0():
    assert gain.trim_probes([512, 512]).tolist() == [-24, -48]
    assert gain.trim_probes([20, 512]).tolist() == [24, -48]
    assert gain.trim_probes([512, 47]).tolist() == [-24, 48]
    assert gain.trim_probes([24, 48]).tolist() == [-24, -48]


def test_trim_search_keeps_the_larger_miss_in_both_orders():
    # the gains never move, so the search stops on a singular Jacobian after
    # the two probes and keeps the centre with its larger miss of 0.5 dB
    for gains in ((-2.5, 20.88, 43.5), (-2.9, 20.88, 43.1)):
        trim = gain.trim_search(lambda code_in, code_out: np.array(gains))
        assert (trim.code_in, trim.code_out, trim.evaluations) == (512, 512, 3)
        assert trim.miss_db == pytest.approx(0.5)


def test_trim_search_fails_on_bad_gains():
    with pytest.raises(ModelError, match="not finite"):
        gain.trim_search(lambda code_in, code_out: np.array([np.nan, 20.0, 43.0]))
    with pytest.raises(ModelError, match="2 gains"):
        gain.trim_search(lambda code_in, code_out: np.array([-3.0, 43.0]))


# --------------------------------------------------------------------------
# Offset and noise
# --------------------------------------------------------------------------

def test_offset_from_pair_and_load():
    # 5 mV um over 20 um2 is 1.58 mV a pair; a load of equal sigma at half
    # the pair's gm adds a quarter in power
    sigma = gain.pair_mismatch(5e-3, 10, 2)
    assert sigma == pytest.approx(math.sqrt(2) * 5e-3 / math.sqrt(20))
    assert gain.integrator_offset(sigma, sigma, 2e-4, 1e-4) == pytest.approx(
        sigma * math.sqrt(1.25))
    assert gain.residual_offset(1e-3) == pytest.approx(1e-3)


def test_input_noise_refers_later_stages_through_the_gain_ahead():
    # 4 k T R of 200 ohm at 27 C is 1.82 nV/rtHz
    source = gain.source_noise(200.0, 27.0)
    assert source == pytest.approx(1.8203e-9, rel=1e-3)
    total = gain.input_noise(3e-9, [4e-9, 20e-9, 40e-9], [20.0, 20.0, 20.0])
    assert total == pytest.approx(math.sqrt(9 + 16 + 4 + 0.16) * 1e-9)


# --------------------------------------------------------------------------
# Bench inputs
# --------------------------------------------------------------------------

def generator_columns():
    x = np.arange(9) / 8
    I_A = 10e-6 * np.exp(-1.6 * x)
    return {"v-sweep": x, "i_a_src": I_A, "i_a_snk": I_A, "i_b1": np.full(9, 10e-6),
            "i_b2": np.full(9, 10e-6), "v_a": I_A * 16.6e3, "v_b": np.full(9, 0.154),
            "v_os": np.full(9, 2e-4)}


def test_generator_table_read(tmp_path):
    write_dat(tmp_path / "generator.dat", generator_columns())
    x, I_A, I_B1, I_B2, V_a, V_b, V_os = bench.generator(str(tmp_path))
    assert V_a[0] == pytest.approx(0.166)
    assert V_os[4] == pytest.approx(2e-4)
    assert gain.ratio(I_A, I_B1)[-1] == pytest.approx(math.exp(1.6))


def test_generator_table_at_fine_steps(tmp_path):
    x = np.arange(17) / 16
    columns = {name: np.interp(x, np.arange(9) / 8, values)
               for name, values in generator_columns().items()}
    write_dat(tmp_path / "generator.dat", columns)
    assert bench.generator(str(tmp_path), points=17)[0][1] == pytest.approx(1 / 16)
    with pytest.raises(bench.BenchError, match="17 rows, 9 expected"):
        bench.generator(str(tmp_path))


def test_generator_table_missing_column_fails(tmp_path):
    columns = generator_columns()
    del columns["i_b1"]
    write_dat(tmp_path / "generator.dat", columns)
    with pytest.raises(MeasureError, match="no column 'i_b1'"):
        bench.generator(str(tmp_path))


def test_generator_table_nan_fails(tmp_path):
    columns = generator_columns()
    columns["i_a_src"][3] = float("nan")
    write_dat(tmp_path / "generator.dat", columns)
    with pytest.raises(MeasureError, match="non-finite"):
        bench.generator(str(tmp_path))


def test_generator_table_short_or_empty_fails(tmp_path):
    columns = {name: values[:8] for name, values in generator_columns().items()}
    write_dat(tmp_path / "generator.dat", columns)
    with pytest.raises(bench.BenchError, match="8 rows"):
        bench.generator(str(tmp_path))
    (tmp_path / "generator.dat").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        bench.generator(str(tmp_path))


def test_echoed_values(tmp_path):
    path = tmp_path / "offset.txt"
    path.write_text("gm_pair = 1.2e-04\ngm_load = 5e-05\n")
    assert bench.values(str(tmp_path), "offset.txt", ["gm_pair"])["gm_load"] == 5e-5
    with pytest.raises(bench.BenchError, match="no value for avt_n"):
        bench.values(str(tmp_path), "offset.txt", ["avt_n"])
    path.write_text("gm_pair = nan\n")
    with pytest.raises(bench.BenchError, match="unparsable"):
        bench.values(str(tmp_path), "offset.txt", ["gm_pair"])
    with pytest.raises(bench.BenchError, match="not found"):
        bench.values(str(tmp_path), "absent.txt", ["gm_pair"])


def test_log_errors():
    log = ("Warning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\n"
           "Error: no such vector gain\n")
    assert bench.log_errors(log) == ["Error: no such vector gain"]
    assert bench.log_errors("doAnalyses: TRAN:  Timestep too small\nrun simulation(s) aborted\n")


def test_bench_without_environment_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_law_record_needs_the_nine_control_points(monkeypatch, capsys, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    assert bench.main(["--law", "12"]) == 1
    assert "the points must be 8 k + 1" in capsys.readouterr().err


def test_trim_needs_the_law(monkeypatch, capsys, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.setenv(name, str(tmp_path))
    assert bench.main(["--trim"]) == 1
    assert "--trim needs --law" in capsys.readouterr().err


def test_device_area_from_cell_netlist(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt dcoc a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2\n"
                     ".ends dcoc\n")
    assert bench.device_area(str(cells), "dcoc", "xm1") == (10.0, 2.0)
    with pytest.raises(bench.BenchError, match="no device xm4"):
        bench.device_area(str(cells), "dcoc", "xm4")


def test_feed_resistances(tmp_path):
    # 1 uA moves the input by +9.05 mV at rep_inp and -9.03 mV at rep_inn
    path = tmp_path / "feeds.txt"
    path.write_text("feed_zero = 0.1300\nfeed_p = 0.13905\nfeed_n = 0.12097\n")
    assert bench.feed_resistances(str(tmp_path)) == pytest.approx((9030.0, 9050.0))
    path.write_text("feed_zero = 0.1300\nfeed_p = 0.12095\nfeed_n = 0.12097\n")
    with pytest.raises(bench.BenchError, match="not both positive"):
        bench.feed_resistances(str(tmp_path))
    path.write_text("feed_zero = 0.1300\nfeed_p = 0.13905\n")
    with pytest.raises(bench.BenchError, match="no value for feed_n"):
        bench.feed_resistances(str(tmp_path))


def test_feed_commons(tmp_path):
    # 1 uA into rep_inp lifts the common mode by 5.02 mV, into rep_inn by 4.98 mV
    path = tmp_path / "commons.txt"
    path.write_text("common_zero = 1.2490\ncommon_p = 1.25402\ncommon_n = 1.25398\n")
    assert bench.feed_commons(str(tmp_path)) == pytest.approx((4980.0, 5020.0))
    path.write_text("common_zero = 1.2490\ncommon_p = 1.24398\ncommon_n = 1.25398\n")
    with pytest.raises(bench.BenchError, match="not both positive"):
        bench.feed_commons(str(tmp_path))
    path.write_text("common_zero = 1.2490\ncommon_n = 1.25398\n")
    with pytest.raises(bench.BenchError, match="no value for common_p"):
        bench.feed_commons(str(tmp_path))


def test_trim_current(tmp_path):
    path = tmp_path / "itrim.txt"
    path.write_text("i_trim = 1.25e-06\n")
    assert bench.trim_current(str(tmp_path)) == pytest.approx(1.25e-6)
    path.write_text("i_trim = -1.25e-06\n")
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.trim_current(str(tmp_path))
    path.write_text("i_trim = 1.25e-06 A\n")
    with pytest.raises(bench.BenchError, match="unparsable"):
        bench.trim_current(str(tmp_path))


def outputs(code, unit_low, unit_high, split):
    """outp and outn of a trim DAC as drawn: segments of 64 units between the
    outputs, the low bits between outp and vss, and the centre sinks."""
    outp = outn = 0.0
    for segment in range(1, 8):
        current = 64 * (unit_low if 128 * (segment - 1) < split else unit_high)
        if code >> 7 >= segment:
            outp += current
        else:
            outn += current
        if segment <= 4:
            outp -= current
        else:
            outn -= current
    outp += (code & 127) * (unit_low if code < split else unit_high)
    return outp, outn


DAC_UNITS = {"tip": (14e-9, 6e-9, 256), "tin": (14e-9, 6e-9, 256),
             "top": (24e-9, 48e-9, 512), "ton": (24e-9, 48e-9, 512)}


def write_dac(path, change=None):
    """dac.txt of both DACs, one probe moved by change = (sense, code, amps)."""
    lines = []
    for sense, (unit_low, unit_high, split) in DAC_UNITS.items():
        for code in gain.trim_probe_codes():
            current = outputs(code, unit_low, unit_high, split)[sense.endswith("n")]
            if change and change[:2] == (sense, code):
                current += change[2]
            lines.append(f"{sense}_{code} = {current:.9e}")
    path.write_text("\n".join(lines) + "\n")


def test_dac_outputs_from_levels_and_bits(tmp_path):
    write_dac(tmp_path / "dac.txt")
    found = bench.dac_outputs(str(tmp_path))
    assert {sense: output.split for sense, output in found.items()} == \
        {"tip": 256, "tin": 256, "top": 512, "ton": 512}

    # code 300 is 44 units of 6 nA above the input DAC's split and 300 units
    # of 24 nA on the output DAC
    assert found["tip"].current(300) == pytest.approx(-504e-9)
    assert found["tin"].current(300) == pytest.approx(768e-9)
    assert found["top"].current(300) == pytest.approx(-2016e-9)
    assert found["ton"].current(300) == pytest.approx(3072e-9)
    assert found["tip"].current(600) - found["tin"].current(600) == pytest.approx(88 * 6e-9)
    assert found["top"].current(600) - found["ton"].current(600) == pytest.approx(88 * 48e-9)
    for sense, (unit_low, unit_high, split) in DAC_UNITS.items():
        for code in range(0, 1024, 7):
            assert found[sense].current(code) == pytest.approx(
                outputs(code, unit_low, unit_high, split)[sense.endswith("n")], abs=1e-15)


@pytest.mark.parametrize("change, message", [
    (("tin", 384, 2e-6), "higher segment does not lower the current in vtin"),
    (("top", 640, -4e-6), "higher segment does not raise the current in vtop"),
    (("tip", 260, -30e-9), "low bit does not raise the current in vtip"),
    (("ton", 8, 10e-9), "low bit moves the current in vton"),
    (("tin", 264, -0.1e-9), "low bit moves the current in vtin")])
def test_dac_outputs_fail_on_a_step_of_the_wrong_sign(tmp_path, change, message):
    write_dac(tmp_path / "dac.txt", change)
    with pytest.raises(bench.BenchError, match=message):
        bench.dac_outputs(str(tmp_path))


def test_dac_outputs_fail_on_a_missing_line(tmp_path):
    write_dac(tmp_path / "dac.txt")
    text = (tmp_path / "dac.txt").read_text().replace("top_896", "top_x")
    (tmp_path / "dac.txt").write_text(text)
    with pytest.raises(bench.BenchError, match="no value for top_896"):
        bench.dac_outputs(str(tmp_path))


def test_trim_decks():
    paths = ("header.spice", "cells.spice")
    references = bench.trim_references()
    assert [line.split()[:3] for line in references] == [
        ["xtrd", "itrim", "itrim"], ["xtri", "tri_ref", "itrim"], ["xtriu", "tri_refu", "itrim"],
        ["xtro", "tro_ref", "itrim"], ["xtrou", "tro_refu", "itrim"]]
    text = bench.dac_deck(paths, references, 1.25e-6)
    assert text.count("\nop\n") == 29
    assert "itref 0 itrim dc 1.25e-06" in text
    assert 'echo "tip_0 = $&current" > dac.txt' in text
    assert "alter eb9 gain = 1" in text and "eb10" not in text
    assert "xdti  vdd vss tri_ref tri_refu ti_p ti_n" in text
    assert "b9 trim_dac_in\n" in text and "b9 trim_dac_out\n" in text
    for deck in (bench.generator_deck(paths), bench.generator_deck(paths, trim=True)):
        assert "ib_src2 itrim expgen" in deck and "vtrim itrim 0 0.6" in deck
    assert "itp" not in bench.generator_deck(paths)
    assert "i_trim" in bench.generator_deck(paths, trim=True)
    replica = bench.replica_deck(paths, [0.1], [7e-6], [8e-6], (0.6, 1.6), "trim0")
    assert "alter ibp dc = 7e-06" in replica and "alter ibn dc = 8e-06" in replica
    assert "wrdata trim0_0.dat gain" in replica
    assert "alter vvc dc = 0\n" in replica
    shifted = bench.replica_deck(paths, [0.1, 0.05], [7e-6] * 2, [8e-6] * 2, (0.6, 1.6),
                                 "trim1", [-2.5e-3, -2.5e-3])
    assert shifted.count("alter vvc dc = -0.0025\n") == 2
    assert "brinn rep_inn 0 v = v(vcm) + v(vc) - v(va) / 2" in shifted
    assert 'echo "common_n = $&common" >> commons.txt' in bench.generator_deck(paths, trim=True)


@pytest.mark.parametrize("name, instance", [("trim_dac_in", "xdti"),
                                            ("trim_dac_out", "xdto")])
def test_dac_pins_match_the_netlist(name, instance):
    with open(f"{ROOT}/netlist/{name}.spice") as handle:
        pins = next(line for line in handle if line.startswith(".subckt")).split()
    assert pins[1:8] == [name, "vdd", "vss", "ref", "refu", "outp", "outn"]
    assert pins[8:] == [f"d{k}" for k in range(gain.TRIM_BITS)]
    line = bench.device_line(bench.TOP, "doogain", instance).split()
    assert line[-1] == name
    assert line[-2] == f"t{instance[-1]}{gain.TRIM_BITS - 1}"


def test_stages_extend_on_one_lattice(monkeypatch, tmp_path):
    batches = []

    def tables(folder, grid, name):
        batches.append((name, np.round(grid, 6).tolist()))
        return (grid, grid + 0j, {stage: grid for stage in bench.STAGE_NAMES},
                {stage: grid for stage in bench.STAGE_NAMES})
    monkeypatch.setattr(bench, "simulate", lambda folder, name, text: None)
    monkeypatch.setattr(bench, "stage_tables", tables)

    stages = bench.Stages(str(tmp_path), ("header.spice", "cells.spice"))
    # the first batch is the law's own grid, two steps below and three above
    stages.cover([1.005, 1.045])
    first = np.arange(1.005 - 0.04, 1.045 + 0.06, 0.02)
    assert batches[0] == ("stage", np.round(first, 6).tolist())
    stages.cover([1.02])
    assert len(batches) == 1

    # later batches fill the lattice out to two steps past the new vgains
    stages.cover([0.99, 1.13])
    assert batches[1] == ("stage1", [0.945] + np.round(np.arange(first[-1] + 0.02, 1.19, 0.02),
                                                       6).tolist())
    assert batches[1][1][-1] == pytest.approx(1.185)
    assert np.diff(stages.grid) == pytest.approx(np.full(len(stages.grid) - 1, 0.02))
    assert stages.network == pytest.approx(stages.grid)

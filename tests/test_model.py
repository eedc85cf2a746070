import math
from pathlib import Path

import numpy as np
import pytest

from reuref import model, trim
from reuref.model import Die, ModelError, Spread

CASES = Path(__file__).parent / "cases"
UA = 1e-6
V_T_27 = 0.025864925786


def flat(**changes):
    """A corner with round numbers and no temperature, supply or code dependence."""
    values = dict(corner="tt", supply=1.8, code=8, n=[1.2, 0, 0, 0], n_code=[1.2] * 16, v_eb=[0.7, 0, 0],
                  v_eb_code=[0.7] * 16, offset=[0, 0, 0], r1_code=[6000.0] * 16, r1_tc=[0, 0], r2_code=[35000.0] * 16, r2_tc=[0, 0],
                  taps=1e15, taps_tc=[0, 0], a=[2.5, 0, 0], b=[1.1, 0, 0], gain=[1.0] * 4, gain_tc=[0, 0],
                  gain_out=0.0, gm_over_i=[10.0, 0, 0], line=[0, 0, 0], noise_sum_pct=0.04, noise_mirror_pct=0.09,
                  noise_branch_pct=0.1)
    values.update(changes)
    return model.Parameters(**values)


I_P = 1.2 * V_T_27 * math.log(8) / 6000
I_C = 0.7 / 35000
TAIL = 2.5 * I_P + 1.1 * I_C


# Equations

def test_thermal_voltage():
    assert model.thermal_voltage(27.0) == pytest.approx(V_T_27, rel=1e-9)
    assert model.thermal_voltage(85.0) / model.thermal_voltage(-20.0) == pytest.approx(358.15 / 253.15, rel=1e-12)


def test_equations_known_answers():
    assert model.ptat_current(1.2, 27.0, 6000) == pytest.approx(10.7569e-6, rel=1e-4)
    assert model.ctat_current(0.7, 35000) == pytest.approx(20e-6, rel=1e-12)
    assert model.tail_current(1.0, 2.5, 10 * UA, 1.1, 20 * UA) == pytest.approx(47 * UA, rel=1e-12)
    assert model.tail_current(0.99, 2.5, 10 * UA, 1.1, 20 * UA) == pytest.approx(46.53 * UA, rel=1e-12)
    assert model.slope_factor(model.ptat_current(1.2, 27.0, 6000) * 6000, 27.0) == pytest.approx(1.2, rel=1e-12)
    assert model.parallel(30e3, 60e3) == pytest.approx(20e3, rel=1e-12)


def test_fit_recovers_a_quadratic():
    temperatures = np.arange(-20.0, 86.0, 7.5)
    values = 2.0 - 3e-3 * (temperatures - 27) + 4e-6 * (temperatures - 27) ** 2
    coefficients = model.fit(temperatures, values)
    assert coefficients == pytest.approx([2.0, -3e-3, 4e-6], rel=1e-9)
    assert model.polynomial(coefficients, 85.0) == pytest.approx(2.0 - 3e-3 * 58 + 4e-6 * 58**2, rel=1e-12)
    assert model.fit_residual_pct(temperatures, values, coefficients) < 1e-9


@pytest.mark.parametrize("temperatures, values", [([1.0, 2.0], [1.0, 2.0]), ([1.0, 2.0, 3.0], [1.0, np.nan, 2.0]),
                                                  ([], []), ("garbled", [1.0])])
def test_fit_refuses_bad_input(temperatures, values):
    with pytest.raises(ModelError):
        model.fit(temperatures, values)


# Model

def test_tails_at_27_c():
    assert model.tails(flat(), 27.0) == pytest.approx([TAIL] * 4, rel=1e-9)
    assert model.tails(flat(gain=[1.0, 1.01, 1.0, 0.98]), 27.0) == pytest.approx(TAIL * np.array([1, 1.01, 1, 0.98]), rel=1e-9)


def test_tails_follow_temperature():
    parameters = flat(v_eb=[0.7, -2e-3, 0], r1_tc=[5e-4, 0], r2_tc=[5e-4, 0])
    resistor = 1 + 5e-4 * 58
    expected = (2.5 * I_P * 358.15 / 300.15 + 1.1 * (0.7 - 0.116) / 35000) / resistor
    assert model.tails(parameters, 85.0)[0] == pytest.approx(expected, rel=1e-9)


def test_tails_take_the_amplifier_offset_at_nr2():
    parameters = flat(offset=[1e-3, 2e-5, 0], v_eb=[0.7, -2e-3, 0])
    assert model.tails(parameters, 27.0)[0] == pytest.approx(2.5 * I_P + 1.1 * 0.701 / 35000, rel=1e-9)
    expected = 2.5 * I_P * 358.15 / 300.15 + 1.1 * (0.7 - 0.116 + 1e-3 + 2e-5 * 58) / 35000
    assert model.tails(parameters, 85.0)[0] == pytest.approx(expected, rel=1e-9)
    assert model.r2_voltage(parameters, 85.0) == pytest.approx(0.7 - 0.116 + 1e-3 + 2e-5 * 58, rel=1e-12)


def test_n_is_a_cubic():
    parameters = flat(n=[1.2, 0, 0, 1e-8])
    assert model.tails(parameters, 85.0)[0] == pytest.approx(
        2.5 * I_P * (1 + 1e-8 * 58**3 / 1.2) * 358.15 / 300.15 + 1.1 * I_C, rel=1e-9)


def test_tails_follow_code():
    parameters = flat(r1_code=6000 * 16 / (8 + np.arange(16.0)), r2_code=35000 * 16 / (8 + np.arange(16.0)),
                      v_eb_code=0.7 + 1e-3 * (np.arange(16.0) - 8))
    assert model.tails(parameters, 27.0, code=12)[0] == pytest.approx(20 / 16 * (2.5 * I_P + 1.1 * 0.704 / 35000), rel=1e-9)
    hot = model.tails(parameters, 85.0, code=12)[0]
    assert hot == pytest.approx(20 / 16 * (2.5 * I_P * 358.15 / 300.15 + 1.1 * (0.7 + 4e-3 * 358.15 / 300.15) / 35000), rel=1e-9)


def test_tails_follow_supply_and_tail_voltage():
    parameters = flat(line=[0.005, 0, 0], gain_out=0.001)
    assert model.tails(parameters, 27.0, supply=1.98)[0] == pytest.approx(TAIL * (1 + 0.005 * 0.18), rel=1e-9)
    assert model.tails(parameters, 27.0, supply=1.62)[0] == pytest.approx(TAIL * (1 - 0.005 * 0.18), rel=1e-9)
    assert model.tails(parameters, 27.0, hold=1.2)[0] == pytest.approx(TAIL * (1 + 0.001 * 0.35), rel=1e-9)


def test_tails_broadcast():
    found = model.tails(flat(), np.array([[-20.0], [85.0]]), np.array([1.62, 1.8, 1.98]))
    assert found.shape == (2, 3, 4)


def test_die_shifts():
    parameters = flat(v_eb=[0.7, -2e-3, 0], gm_over_i=[10.0, -0.05, 0])
    base_p, base_c = 2.5 * I_P * 358.15 / 300.15, 1.1 * 0.584 / 35000
    assert model.tails(parameters, 85.0, die=Die(ptat_ratio=0.01))[0] == pytest.approx(base_p * 1.01 + base_c, rel=1e-9)
    # an offset's share falls as n V_T ln(K) rises, and rises as V_EB falls
    assert model.tails(parameters, 85.0, die=Die(ptat_offset=0.01))[0] == pytest.approx(
        base_p * (1 + 0.01 * 300.15 / 358.15) + base_c, rel=1e-9)
    assert model.tails(parameters, 85.0, die=Die(ctat_offset=0.01))[0] == pytest.approx(
        base_p + base_c * (1 + 0.01 * 0.7 / 0.584), rel=1e-9)
    # beside the amplifier's own offset, the die's share is of V_EB plus that offset
    shifted = flat(v_eb=[0.7, -2e-3, 0], offset=[0.01, 0, 0])
    assert model.tails(shifted, 85.0, die=Die(ctat_offset=0.01))[0] == pytest.approx(
        base_p + 1.1 * 0.594 / 35000 * (1 + 0.01 * 0.71 / 0.594), rel=1e-9)
    own = model.tails(parameters, 85.0, die=Die(branch=np.array([0.01, 0, 0, -0.01])))
    assert own / model.tails(parameters, 85.0) == pytest.approx([1 + 0.01 * 7.1 / 10, 1, 1, 1 - 0.01 * 7.1 / 10], rel=1e-9)


def test_parameters_refuse_bad_values():
    with pytest.raises(ModelError):
        flat(code=16)
    with pytest.raises(ModelError):
        flat(r1_code=[6000.0] * 15)
    with pytest.raises(ModelError):
        flat(gain=[1.0, 1.0, np.nan, 1.0])
    with pytest.raises(ModelError):
        flat(r2_code=[-1.0] * 16)


# Model against transistors

def test_difference_extremes_both_orders():
    transistors = np.full((2, 4), 50 * UA)
    model_currents = np.array([[50.5, 49.0, 50.0, 51.0], [49.5, 51.0, 50.0, 50.0]]) * UA
    for order in ([0, 1], [1, 0]):
        highest, lowest = model.difference_extremes(model_currents[order], transistors[order])
        assert highest == pytest.approx([1.0, 2.0, 0.0, 2.0])
        assert lowest == pytest.approx([-1.0, -2.0, 0.0, 0.0])


def test_difference_is_taken_against_the_transistors():
    assert model.difference_pct([51 * UA], [50 * UA]) == pytest.approx([2.0])
    assert model.difference_pct([50 * UA], [51 * UA]) == pytest.approx([-1 / 51 * 100])


@pytest.mark.parametrize("model_currents, transistors", [([1.0, 2.0], [1.0]), ([1.0], [0.0]), ([np.nan], [1.0]), ([], [])])
def test_difference_refuses_bad_input(model_currents, transistors):
    with pytest.raises(ModelError):
        model.difference_pct(model_currents, transistors)


SWEEP = np.arange(-20.0, 86.0, 5.0)


def test_worst_drift_known_answer():
    # 50 uA rising by 1 uA over the range: 1 uA / (50.5 uA x 105 C)
    rising = 50e-6 + 1e-6 * (SWEEP + 20) / 105
    currents = np.column_stack([rising, np.full(len(SWEEP), 50e-6), np.full(len(SWEEP), 50e-6), np.full(len(SWEEP), 50e-6)])
    assert model.worst_drift_ppm(SWEEP, currents) == pytest.approx(1 / (50.5 * 105) * 1e6, rel=1e-9)
    # a bow counts by its span, 52 uA at 30 C down to 50 uA at 85 C, not by its ends
    bowed = 50e-6 + 2e-6 * (1 - ((SWEEP - 30) / 55) ** 2)
    assert model.worst_drift_ppm(SWEEP, np.column_stack([bowed] * 4)) == pytest.approx(
        2e-6 / (bowed.mean() * 105) * 1e6, rel=1e-9)


def test_worst_drift_takes_the_worst_tail_in_either_order():
    small = 50e-6 * (1 + 1e-3 * (SWEEP + 20) / 105)
    large = 50e-6 * (1 - 2e-3 * (SWEEP + 20) / 105)
    flat_tail = np.full(len(SWEEP), 50e-6)
    for order in ([small, large, flat_tail, flat_tail], [large, small, flat_tail, flat_tail], [flat_tail, flat_tail, small, large]):
        assert model.worst_drift_ppm(SWEEP, np.column_stack(order)) == pytest.approx(
            (large.max() - large.min()) / (large.mean() * 105) * 1e6, rel=1e-9)


@pytest.mark.parametrize("temperatures, currents", [
    (SWEEP, np.full((len(SWEEP), 3), 50e-6)),
    (SWEEP[:-1], np.full((len(SWEEP), 4), 50e-6)),
    (SWEEP[2:], np.full((len(SWEEP) - 2, 4), 50e-6)),
    (SWEEP, np.where(np.arange(len(SWEEP))[:, None] == 3, np.nan, np.full((len(SWEEP), 4), 50e-6))),
    (SWEEP, np.zeros((len(SWEEP), 4))),
    (SWEEP, "garbled"),
])
def test_worst_drift_refuses_bad_input(temperatures, currents):
    with pytest.raises(ModelError):
        model.worst_drift_ppm(temperatures, currents)


# Mismatch

def spread():
    return Spread(["core_mp2", "amp_input_inn", "mirror_outputs"], ["ptat_ratio", "ctat_offset", "branch"],
                  np.array([0.7, 0.16, 1.17]), np.array([0.7, 1.7, 0.11]))


def test_kinds():
    assert model.kind("core_m1") == "ptat_offset"
    assert model.kind("core_mp1") == "ptat_ratio"
    assert model.kind("mirror_outputs") == "branch"
    assert model.kind("mirror_reference") == "common"
    assert model.kind("pnp_feed") == "ctat_ratio"
    assert model.kind("pnp") == "ctat_offset"
    with pytest.raises(ModelError):
        model.kind("unknown_group")


def test_sigmas():
    found = spread()
    common = [0.7 * 0.7, 0.16 * 1.7]
    assert found.mean_sigma_pct() == pytest.approx(math.sqrt(sum(c**2 for c in common) + (1.17 * 0.11) ** 2 / 4))
    assert found.branch_sigma_pct() == pytest.approx(1.17 * 0.11)


@pytest.mark.parametrize("sigmas", [3.0, -3.0])
def test_sigma_die_sits_at_its_sigma(sigmas):
    parameters = flat()
    found = spread()
    total = math.sqrt((0.7 * 0.7) ** 2 + (0.16 * 1.7) ** 2 + (1.17 * 0.11) ** 2)
    die = found.sigma_die(parameters, sigmas, "die")
    moved = (model.tails(parameters, 27.0, die=die) / model.tails(parameters, 27.0) - 1) * 100
    assert moved[0] == pytest.approx(sigmas * total, abs=0.01)
    assert moved[1] == pytest.approx(moved[2]) and moved[1] == pytest.approx(moved[3])
    assert abs(moved[1]) < abs(moved[0])


def test_draws_repeat_with_their_seed():
    parameters = flat()
    first = spread().draw(parameters, 3, seed=5)
    again = spread().draw(parameters, 3, seed=5)
    other = spread().draw(parameters, 3, seed=6)
    assert [die.ptat_ratio for die in first] == [die.ptat_ratio for die in again]
    assert [die.ptat_ratio for die in first] != [die.ptat_ratio for die in other]
    assert [die.label for die in first] == ["tt_m0000", "tt_m0001", "tt_m0002"]


def test_contributors_of_the_project():
    found = Spread.from_table()
    assert 0.5 < found.mean_sigma_pct() < 2
    assert "branch" in found.kinds


# Trim table

def test_threshold_in_pa():
    assert model.threshold_pa() == 202150000
    assert model.threshold_pa() / 1e12 == trim.threshold()


def test_table_line_uses_the_rule():
    sums = [190_000_000 + step * 1_000_000 for step in range(16)]
    assert model.table_line("die", sums).split()[:2] == ["die", "12"]
    at_threshold = [202_150_000 if code <= 9 else 202_150_001 for code in range(16)]
    assert model.table_line("die", at_threshold).split()[1] == "9"
    assert model.table_line("die", [300_000_000] * 16).split()[1] == "0"
    assert model.table_line("die", [100_000_000] * 16).split()[1] == "15"


@pytest.mark.parametrize("label, sums", [("two words", [1] * 16), ("die", [1] * 15)])
def test_table_line_refuses_bad_input(label, sums):
    with pytest.raises(ModelError):
        model.table_line(label, sums)


def test_trim_table_of_the_project(tmp_path):
    path = tmp_path / "table.txt"
    count = model.write_trim_table(path, count=5)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by reuref.model.write_trim_table")
    threshold, dies = model.read_trim_table(path)
    assert threshold == 202150000 and count == len(dies) == 3 * 5 + 2
    for label, code, sums in dies:
        assert code == trim.choose_code(lambda trial: sums[trial] / 1e12)
        assert all(sums[code + 1] > sums[code] for code in range(15))
    codes = [code for _, code, _ in dies]
    assert min(codes) <= 2 and max(codes) >= 13
    assert len({label for label, _, _ in dies}) == len(dies)


@pytest.mark.parametrize("name", ["model_table_wrong_code.txt", "model_table_no_threshold.txt"])
def test_trim_table_refuses_bad_lines(name):
    with pytest.raises(ModelError):
        model.read_trim_table(CASES / name)


# Parameters file and bench logs

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.csv"
    model.write_parameters(path, [flat(), flat(corner="ff_hot", code=1, supply=1.98)], "made by a test")
    corners, note = model.read_parameters(path)
    assert note == "made by a test"
    assert corners["ff_hot"].code == 1 and corners["ff_hot"].supply == 1.98
    assert model.tails(corners["tt"], 27.0) == pytest.approx(model.tails(flat(), 27.0), rel=1e-8)


def test_parameters_of_the_project():
    corners, note = model.read_parameters()
    assert set(corners) == set(model.CORNERS)
    assert "make model-parameters" in note


@pytest.mark.parametrize("name", ["model_parameters_missing.csv", "model_parameters_garbled.csv",
                                  "model_parameters_short.csv", "model_parameters_no_comment.csv"])
def test_parameters_file_refuses_bad_input(name):
    with pytest.raises(ModelError):
        model.read_parameters(CASES / name)


def test_bench_log():
    parameters = model.from_flat("tt", model.read_log(CASES / "model_log.txt"))
    assert parameters.code == 7 and parameters.supply == 1.8
    assert model.polynomial(parameters.a, 27.0) == pytest.approx(2.487, rel=1e-3)


@pytest.mark.parametrize("name", ["model_log_repeated.txt", "model_log_garbled.txt", "model_log_missing.txt"])
def test_bench_log_refuses_bad_input(name):
    with pytest.raises(ModelError):
        model.from_flat("tt", model.read_log(CASES / name))


# After-trim error

def test_trimmed_errors_over_supply():
    # CTAT share alone, flat in temperature, 50 uA at code 8 and 53.125 uA at code 9
    parameters = flat(line=[0.01, 0, 0], a=[0, 0, 0], b=[2.5, 0, 0], r2_code=35000 * 16 / (8 + np.arange(16.0)))
    code, highest, lowest = model.trimmed_errors(parameters, Die())
    assert code == 8
    assert highest == pytest.approx([0.18] * 4, rel=1e-6)
    assert lowest == pytest.approx([-0.18] * 4, rel=1e-6)
    code, highest, lowest = model.trimmed_errors(parameters, Die(common=-0.06))
    assert code == 9
    assert highest == pytest.approx([(53.125 * 0.94 * 1.0018 / 50 - 1) * 100] * 4, rel=1e-6)


# Delay of the vector modulator

FUNDAMENTAL = {1: 1.0}


def test_delay_of_an_i_gain_error_at_45_degrees():
    # The vector turns toward I, from 45 to atan(1 / 1.01) degrees, so the crossing comes earlier.
    expected = (math.atan(1 / 1.01) - math.pi / 4) / (2 * math.pi * 2e9)
    assert expected == pytest.approx(-0.3959e-12, rel=1e-3)
    assert model.delay_error(math.pi / 4, 1.01, 1.0, harmonics=FUNDAMENTAL) == pytest.approx(expected, rel=1e-9)
    assert model.delay_error(math.pi / 4, 1.0, 1.01, harmonics=FUNDAMENTAL) == pytest.approx(-expected, rel=1e-9)


def test_delay_of_common_gain_and_of_the_axes():
    phases = np.linspace(0, 2 * math.pi, 17)
    assert model.delay_error(phases, 1.02, 1.02) == pytest.approx(np.zeros(17), abs=1e-18)
    assert model.delay_error(np.array([0.0, math.pi / 2]), 1.01, 1.0, harmonics=FUNDAMENTAL) == pytest.approx([0, 0], abs=1e-18)


def test_delay_with_harmonics_40_db_down():
    # The third harmonic's phase moves against the fundamental's and the fifth's with it, so the
    # numerator keeps its value while the slope at the crossing grows by 3 x 0.01 + 5 x 0.01.
    alone = model.delay_error(math.pi / 4, 1.01, 1.0, harmonics=FUNDAMENTAL)
    assert model.delay_error(math.pi / 4, 1.01, 1.0) == pytest.approx(alone / 1.08, rel=1e-9)


def test_quadrature_gains_and_jitter():
    assert model.quadrature_gains([1.0, 2.0, 3.0, 4.0]) == pytest.approx((1.5, 3.5))
    assert model.jitter(flat(noise_branch_pct=0.1)) == pytest.approx(0.5 * 1e-3 / (2 * math.pi * 2e9), rel=1e-12)


def test_delay_figures_without_mismatch():
    drift, spread_between = model.delay_figures(flat(), [Die(), Die(common=0.01)])
    assert drift == pytest.approx(0, abs=1e-18) and spread_between == pytest.approx(0, abs=1e-18)
    drift, spread_between = model.delay_figures(flat(), [Die(), Die(branch=np.array([0.01, 0.01, 0, 0]))])
    assert spread_between == pytest.approx(abs(model.delay_error(math.pi / 4, 1.01, 1.0)), rel=1e-3)

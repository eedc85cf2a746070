import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from reuref import figures
from reuref.figures import FigureError

CASES = Path(__file__).parent / "cases"


# reading ngspice output

def test_table_of_currents():
    table = figures.read_table(CASES / "match_low.txt")
    assert list(table) == ["vdd", "i(vhold0)", "i(vhold1)", "i(vhold2)", "i(vhold3)"]
    assert table["i(vhold1)"][0] == pytest.approx(-5.0431383067e-05, rel=1e-12)


def test_complex_columns_pair_up():
    table = figures.read_table(CASES / "loop_voltage.txt")
    assert list(table) == ["frequency", "v(ampout)", "v(cbias)"]
    assert table["v(cbias)"][1] == pytest.approx(2e-4 + 1e-5j)
    assert table["frequency"].dtype.kind == "f"


@pytest.mark.parametrize("name", ["match_garbled.txt", "match_short_row.txt", "match_header_only.txt", "psrr_nan.txt"])
def test_bad_table_fails(name):
    with pytest.raises(FigureError):
        figures.read_table(CASES / name)


def test_missing_table_fails():
    with pytest.raises(FileNotFoundError):
        figures.read_table(CASES / "match_absent.txt")


def test_missing_vector_fails():
    with pytest.raises(FigureError):
        figures.column(figures.read_table(CASES / "match_low.txt"), "i(vhold4)")


def test_assignments():
    totals = figures.read_assignments(CASES / "noise_total.txt")
    assert totals["onoise_total"] == pytest.approx(2.7571801144e-07, rel=1e-12)
    assert len(totals) == 5


def test_garbled_assignments_fail():
    with pytest.raises(FigureError):
        figures.read_assignments(CASES / "noise_total_garbled.txt")


# windows

def test_mean_weighs_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 1.2, 3.0])
    ramp = 2 * time
    assert figures.mean_over(time, ramp, 0.5, 2.5) == pytest.approx(3.0)


def test_value_at_interpolates():
    assert figures.value_at([0.0, 2.0], [10.0, 20.0], 0.5) == pytest.approx(12.5)


@pytest.mark.parametrize("start, stop", [(-1.0, 1.0), (1.0, 4.0), (2.0, 1.0)])
def test_window_outside_run_fails(start, stop):
    with pytest.raises(FigureError):
        figures.mean_over([0.0, 1.0, 3.0], [1.0, 1.0, 1.0], start, stop)


def test_window_interpolates_its_ends():
    window_time, window_values = figures.window([0.0, 1.0, 2.0, 3.0], [0.0, 10.0, 20.0, 30.0], 0.5, 2.5)
    assert window_time == pytest.approx([0.5, 1.0, 2.0, 2.5])
    assert window_values == pytest.approx([5.0, 10.0, 20.0, 25.0])


def test_window_of_time_running_backwards_fails():
    with pytest.raises(FigureError, match="backwards"):
        figures.window([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 2.0, 3.0], 0.5, 2.5)


# matching

def test_pair_difference_takes_worst_pair_over_mean():
    currents = [50.0, 51.0, 49.5, 50.2]
    worst = 1.5 / 50.25 * 100
    assert figures.pair_diff_pct(currents) == pytest.approx(worst)
    assert figures.pair_diff_pct(currents[::-1]) == pytest.approx(worst)


def test_pair_difference_of_matched_tails_is_zero():
    assert figures.pair_diff_pct([5e-5] * 4) == 0


@pytest.mark.parametrize("currents", [[5e-5], [5e-5, 0.0], [5e-5, math.nan]])
def test_pair_difference_needs_running_tails(currents):
    with pytest.raises(FigureError):
        figures.pair_diff_pct(currents)


# supply ripple

def test_ac_ripple_picks_worst_frequency():
    tail_ac = np.array([1e-6, 5e-6j, 2e-6])
    assert figures.ac_ripple_pct(tail_ac, 50e-6) == pytest.approx(1.0)
    assert figures.ac_ripple_pct(tail_ac[::-1], 50e-6) == pytest.approx(1.0)


def _sine_run(amplitude, frequency=1e5, settle=20e-6, periods=5):
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, settle + periods / frequency], rng.uniform(0, settle + periods / frequency, 6000))))
    kick = 20e-6 * np.exp(-time / 1e-6)
    return time, 50e-6 + kick + amplitude * np.sin(2 * np.pi * frequency * time), settle


def test_tran_ripple_of_known_sine():
    time, current, settle = _sine_run(0.5e-6)
    assert figures.tran_ripple_pct(time, current, 1e-5, settle) == pytest.approx(1.0, rel=2e-3)


def test_tran_ripple_takes_the_larger_side():
    time, current, settle = _sine_run(0.5e-6)
    clipped = np.where(current < 50e-6, 50e-6 - 2 * (50e-6 - current), current)
    flipped = 100e-6 - clipped
    assert figures.tran_ripple_pct(time, clipped, 1e-5, settle) > 1.6
    assert figures.tran_ripple_pct(time, flipped, 1e-5, settle) > 1.6


def test_tran_ripple_needs_a_whole_period():
    time, current, settle = _sine_run(0.5e-6, periods=0.6)
    with pytest.raises(FigureError):
        figures.tran_ripple_pct(time, current, 1e-5, settle)


# start-up

def test_settle_error_sign():
    assert figures.settle_error_pct(50.5e-6, 50e-6) == pytest.approx(1.0)
    assert figures.settle_error_pct(49.5e-6, 50e-6) == pytest.approx(-1.0)


@pytest.mark.parametrize("at_check, final", [(0.0, 0.0), (20e-6, 20e-6), (1e-9, 24.9e-6)])
def test_stuck_tail_fails(at_check, final):
    assert figures.settle_error_pct(at_check, final) == -100


def test_started_tail_at_threshold_counts():
    assert figures.settle_error_pct(25e-6, 25e-6) == 0


def test_settle_error_of_nan_fails():
    with pytest.raises(FigureError):
        figures.settle_error_pct(math.nan, 50e-6)


def test_overshoot_of_a_known_peak():
    time = np.linspace(0, 10e-6, 101)
    current = 50e-6 * (1 - np.exp(-time / 1e-6)) + 15e-6 * np.exp(-((time - 2e-6) / 0.5e-6) ** 2)
    assert figures.overshoot_pct(time, current, 50e-6) == pytest.approx(np.max(current) / 50e-6 * 100 - 100)
    assert figures.overshoot_pct(time, current, 50e-6) == pytest.approx(16.6, abs=0.2)


def test_overshoot_sign_without_a_peak():
    time = np.linspace(0, 10e-6, 101)
    current = 48e-6 * (1 - np.exp(-time / 1e-6))
    assert figures.overshoot_pct(time, current, 50e-6) < -4


@pytest.mark.parametrize("final", [0.0, 1e-9, math.nan])
def test_overshoot_of_a_stuck_tail_fails(final):
    with pytest.raises(FigureError):
        figures.overshoot_pct(np.array([0.0, 1.0]), np.array([0.0, 1e-9]), final)


def test_overshoot_of_garbled_samples_fails():
    with pytest.raises(FigureError):
        figures.overshoot_pct(np.array([0.0, 1.0]), np.array([50e-6, math.nan]), 50e-6)
    with pytest.raises(FigureError):
        figures.overshoot_pct(np.array([0.0, 1.0, 2.0]), np.array([50e-6, 50e-6]), 50e-6)


# loop gain

def test_double_injection_recovers_return_ratio():
    freq = np.logspace(0, 9, 91)
    s = 2j * np.pi * freq
    gain = 300 / (1 + s / 2e3)
    driver_impedance = 20e3 / (1 + s * 20e3 * 0.2e-12)
    load_impedance = 1 / (1 / 1e6 + s * 1e-12)

    # voltage run: 1 V between the sides, the driver follows e = -gain * v_load
    v_load = 1 / (1 + gain + driver_impedance / load_impedance)
    v_driver = v_load - 1

    # current run: 1 A into the load side, driver and load joined
    v_node = 1 / ((1 + gain) / driver_impedance + 1 / load_impedance)
    i_driver = -(1 + gain) * v_node / driver_impedance

    expected = gain * load_impedance / (load_impedance + driver_impedance)
    assert np.allclose(figures.double_injection(v_driver, v_load, i_driver), expected, rtol=1e-9)


def _two_pole(freq, dc_gain=1000.0, first=1e3, second=1e6):
    s = 2j * np.pi * freq
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_two_pole_loop():
    # |T| = 1 where (1 + x1^2)(1 + x2^2) = dc_gain^2, solved by bisection on log f
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (1 + (middle / 1e3) ** 2) * (1 + (middle / 1e6) ** 2) < 1e6:
            low = middle
        else:
            high = middle
    expected = 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / 1e6))

    freq = np.logspace(0, 9, 181)
    (crossing,) = figures.unity_crossings(freq, _two_pole(freq))
    assert crossing[0] == pytest.approx(low, rel=5e-3)
    assert figures.phase_margin(freq, _two_pole(freq)) == pytest.approx(expected, abs=0.2)
    assert 51 < expected < 52


def test_phase_margin_past_180_is_negative():
    freq = np.logspace(0, 9, 181)
    s = 2j * np.pi * freq
    gain = _two_pole(freq) / (1 + s / (2 * np.pi * 3e5)) ** 2
    assert figures.phase_margin(freq, gain) < 0


def test_phase_margin_picks_worst_crossing():
    freq = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    magnitude = np.array([10.0, 0.1, 10.0, 0.1, 0.01])
    for phases, expected in (([-60, -80, -100, -120, -140], [110, 90, 70]),
                             ([-85, -135, -45, -95, -100], [70, 90, 110])):
        gain = magnitude * np.exp(1j * np.radians(phases))
        margins = [margin for _, margin in figures.unity_crossings(freq, gain)]
        assert margins == pytest.approx(expected)
        assert figures.phase_margin(freq, gain) == pytest.approx(70)


@pytest.mark.parametrize("magnitude", [0.5, 50.0])
def test_loop_gain_without_crossing_fails(magnitude):
    freq = np.logspace(0, 6, 61)
    with pytest.raises(FigureError):
        figures.phase_margin(freq, magnitude * np.exp(-1j * freq / 1e6))


def test_positive_feedback_fails():
    freq = np.logspace(0, 9, 181)
    with pytest.raises(FigureError):
        figures.phase_margin(freq, -_two_pole(freq))


# noise

def test_white_noise_integrates_to_known_rms():
    freq = np.logspace(3, 8, 101)
    density = np.full(freq.shape, 10e-12)
    assert figures.rms_noise(freq, density) == pytest.approx(10e-12 * math.sqrt(1e8 - 1e3), rel=1e-9)


def test_flicker_noise_integrates_to_log_ratio():
    freq = np.logspace(3, 8, 501)
    density = np.sqrt(1e-20 / freq)
    assert figures.rms_noise(freq, density) == pytest.approx(math.sqrt(1e-20 * math.log(1e5)), rel=1e-3)


def test_noise_needs_rising_frequency():
    with pytest.raises(FigureError):
        figures.rms_noise([1e3, 1e3, 1e4], [1e-12, 1e-12, 1e-12])


# running state

def test_running_passes_working_tails_through():
    tails = [49.8e-6, 50.1e-6, 50.0e-6, 50.3e-6]
    assert figures.running(tails) == pytest.approx(tails, rel=1e-12)


@pytest.mark.parametrize("tails", [[1e-9, 50e-6, 50e-6, 50e-6], [50e-6, 50e-6, 50e-6, 24.9e-6], [1e-9] * 4])
def test_running_rejects_a_stuck_tail_in_any_place(tails):
    with pytest.raises(FigureError, match="not running"):
        figures.running(tails)


def test_running_keeps_the_edge():
    assert figures.running([25e-6, 50e-6])[0] == 25e-6


@pytest.mark.parametrize("tails", [[], [math.nan, 50e-6], [math.inf], ["garbled"]])
def test_running_garbled(tails):
    with pytest.raises((FigureError, ValueError)):
        figures.running(tails)


# post scripts

def test_run_post_hands_main_the_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    seen = []
    figures.run_post(seen.append, "demo")
    assert seen == [tmp_path]


@pytest.mark.parametrize("error", [FigureError("garbled"), FileNotFoundError("missing")])
def test_run_post_exits_non_zero_on_a_bad_table(tmp_path, monkeypatch, error):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def main(run):
        raise error

    with pytest.raises(SystemExit) as stop:
        figures.run_post(main, "demo")
    assert stop.value.code not in (0, None)


# trim code chosen inside a deck

SEARCH_CASE = CASES / "search_ff_hot"
THRESHOLD = 4 * (50e-6 + 0.5 * 0.0215 * 50e-6)


def trial(code, total, temperature=27.0, supply=1.8, hold=0.85, tails=None):
    """One operating point of the search as read_table gives it, with the tails sunk (negative)."""
    tails = tails or [total / 4] * 4
    table = {"v(code_probe)": np.array([float(code)]), "v(temperature)": np.array([temperature]),
             "v(vdd)": np.array([supply])}
    table |= {f"v(hold{branch})": np.array([hold]) for branch in range(4)}
    table |= {f"i(vhold{branch})": np.array([-tail]) for branch, tail in enumerate(tails)}
    return table


def test_search_of_a_real_run():
    assert figures.read_search(SEARCH_CASE) == 1


def test_search_keeps_a_bit_at_the_threshold_and_drops_it_just_above():
    # 8 above, 4 kept, 6 above, 5 kept: code 5
    trials = [trial(8, THRESHOLD + 1e-9), trial(4, THRESHOLD - 1e-6), trial(6, THRESHOLD + 1e-9), trial(5, THRESHOLD)]
    assert figures.searched_code(trials) == 5
    trials = [trial(8, THRESHOLD - 1e-9), trial(12, THRESHOLD + 1e-9), trial(10, THRESHOLD - 1e-9), trial(11, THRESHOLD + 1e-9)]
    assert figures.searched_code(trials) == 10


def test_search_sums_four_tails_against_four_targets():
    # Two tails at 75 uA and two at 25.5 uA sum to 201 uA, under the threshold, though the first tail is far above 50 uA.
    uneven = [75e-6, 75e-6, 25.5e-6, 25.5e-6]
    trials = [trial(8, sum(uneven), tails=uneven), trial(12, THRESHOLD + 1e-6), trial(10, THRESHOLD + 1e-6), trial(9, THRESHOLD + 1e-6)]
    assert figures.searched_code(trials) == 8
    # Just over half the threshold keeps every bit; a threshold or a sum off by 2 would keep none.
    trials = [trial(code, THRESHOLD / 2 + 1e-6) for code in (8, 12, 14, 15)]
    assert figures.searched_code(trials) == 15


def test_search_with_trials_out_of_order_fails():
    trials = [trial(8, THRESHOLD + 1e-9), trial(4, THRESHOLD - 1e-6), trial(6, THRESHOLD + 1e-9), trial(5, THRESHOLD - 1e-6)]
    with pytest.raises(FigureError):
        figures.searched_code([trials[1], trials[0], trials[2], trials[3]])


def test_search_with_a_repeated_operating_point_fails():
    # A failed op leaves the last plot in place, so the third record repeats the second.
    trials = [trial(8, THRESHOLD + 1e-9), trial(4, THRESHOLD - 1e-6), trial(4, THRESHOLD - 1e-6), trial(6, THRESHOLD - 1e-6)]
    with pytest.raises(FigureError):
        figures.searched_code(trials)


@pytest.mark.parametrize("count", [3, 5])
def test_search_with_a_trial_missing_or_extra_fails(count):
    trials = [trial(8, THRESHOLD + 1e-9), trial(4, THRESHOLD + 1e-9), trial(2, THRESHOLD + 1e-9), trial(1, THRESHOLD + 1e-9)]
    trials += [trial(0, THRESHOLD - 1e-6)]
    with pytest.raises(FigureError):
        figures.searched_code(trials[:count])


@pytest.mark.parametrize("condition", [{"temperature": 85.0}, {"supply": 1.98}, {"hold": 0.5}])
def test_search_away_from_27_c_and_1_8_v_fails(condition):
    trials = [trial(8, THRESHOLD + 1e-9), trial(4, THRESHOLD - 1e-6), trial(6, THRESHOLD + 1e-9, **condition), trial(5, THRESHOLD - 1e-6)]
    with pytest.raises(FigureError):
        figures.searched_code(trials)


@pytest.mark.parametrize("code", [4.5, 16, -1])
def test_search_with_an_impossible_code_fails(code):
    trials = [trial(code, THRESHOLD)] + [trial(4, THRESHOLD)] * 3
    with pytest.raises(FigureError):
        figures.searched_code(trials)


def test_search_with_a_stuck_tail_fails():
    stuck = [50e-6, 50e-6, 50e-6, 0.0]
    trials = [trial(8, sum(stuck), tails=stuck), trial(12, THRESHOLD), trial(14, THRESHOLD), trial(15, THRESHOLD)]
    with pytest.raises(FigureError):
        figures.searched_code(trials)


def test_search_with_tails_read_as_sources_fails():
    trials = [trial(8, -THRESHOLD), trial(12, -THRESHOLD), trial(14, -THRESHOLD), trial(15, -THRESHOLD)]
    with pytest.raises(FigureError):
        figures.searched_code(trials)


def test_search_of_a_transient_table_fails():
    table = trial(8, THRESHOLD)
    table["v(code_probe)"] = np.array([8.0, 8.0])
    with pytest.raises(FigureError):
        figures.searched_code([table] + [trial(4, THRESHOLD)] * 3)


def test_search_with_a_missing_trial_file_fails(tmp_path):
    for index in range(3):
        shutil.copy(SEARCH_CASE / f"trim_trial{index}.txt", tmp_path)
    with pytest.raises(FileNotFoundError):
        figures.read_search(tmp_path)


def test_search_with_a_garbled_trial_file_fails(tmp_path):
    for index in range(4):
        shutil.copy(SEARCH_CASE / f"trim_trial{index}.txt", tmp_path)
    text = (tmp_path / "trim_trial2.txt").read_text().replace("-5.1424451142e-05", "-5.14244fail", 1)
    (tmp_path / "trim_trial2.txt").write_text(text)
    with pytest.raises(FigureError):
        figures.read_search(tmp_path)


def test_measured_at_the_corner():
    table = figures.read_table(SEARCH_CASE / "noise_op.txt")
    figures.check_measured_at(table, 1, 85.0, 1.98)


@pytest.mark.parametrize("code, temperature, supply", [(8, 85.0, 1.98), (1, 27.0, 1.98), (1, 85.0, 1.8)])
def test_measured_elsewhere_fails(code, temperature, supply):
    table = figures.read_table(SEARCH_CASE / "noise_op.txt")
    with pytest.raises(FigureError):
        figures.check_measured_at(table, code, temperature, supply)


def test_corner_conditions_from_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert figures.corner_conditions() == (-20.0, 1.62)


@pytest.mark.parametrize("settings", [{"SIGNOFF_VDD": "1.62"}, {"SIGNOFF_TEMP": "27"}, {"SIGNOFF_TEMP": "hot", "SIGNOFF_VDD": "1.8"}])
def test_corner_conditions_missing_or_garbled_fail(monkeypatch, settings):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(FigureError):
        figures.corner_conditions()

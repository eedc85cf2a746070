import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from reuref import figures, wake
from reuref.figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
UA = 1e-6
FINALS = [50 * UA, 50.5 * UA, 49.5 * UA, 51 * UA]
TAU = 80e-9
SUPPLY_RUNNING = 200 * UA
SUPPLY_DOWN = 20e-9
# supply in the 0.5 V window, so that reading the wrong window shows
SUPPLY_DOWN_EARLY = 60e-9
# the power-up case settles 0.8% above the finals at the end of the run, inside the 1% band
FIRST_SETTLES_AT = 1.008
LEAK_LOW = [1e-10, -2e-10, 3e-10, 4e-10]
LEAK_HIGH = [5e-10, 6e-10, -7e-10, 8e-10]


def timeline():
    return figures.read_assignments(CASES / "wake_times.txt")


def synthetic_run(times, delays, stuck=None):
    """A table as the bench writes it: tails off in power-down, then a first-order rise after each delay.

    delays[case] is the time from PD's falling edge to the start of the rise; the tail named by
    stuck = (case, branch) stays off through that case's window.
    """
    cases = wake.read_cases(times)
    time = np.unique(np.concatenate([np.arange(0, times["stop"] + 5e-9, 10e-9),
                                     [case.fall for case in cases], [case.pd_from for case in cases[1:]], [times["stop"]],
                                     [times[f"{window}_{end}"] for window in ("leak_low", "leak_high") for end in ("from", "to")]]))
    vdd = np.full_like(time, 1.8)
    pd = np.zeros_like(time)
    supply = np.full_like(time, SUPPLY_RUNNING)
    held = np.full_like(time, 0.85)
    tails = [np.zeros_like(time) for _ in FINALS]

    for index, case in enumerate(cases):
        pd[(time >= case.pd_from) & (time < case.fall)] = 1.8
        supply[(time >= case.pd_from) & (time < case.fall)] = SUPPLY_DOWN
        following = cases[index + 1].pd_from if index + 1 < len(cases) else times["stop"] + 1e-9
        after = (time >= case.fall) & (time < following)
        start = case.fall + delays[index]
        settles = FIRST_SETTLES_AT if index == 0 else 1.0
        for branch, final in enumerate(FINALS):
            rising = settles * final * (1 - np.exp(-np.clip(time - start, 0, None) / TAU))
            if stuck == (index, branch):
                rising = np.zeros_like(time)
            tails[branch][after] = rising[after]
    tails = [np.where(time >= times["stop"] - 1e-9, final, tail) for final, tail in zip(FINALS, tails)]

    for window, leaks, volts, down in (("leak_low", LEAK_LOW, 0.5, SUPPLY_DOWN_EARLY), ("leak_high", LEAK_HIGH, 1.2, SUPPLY_DOWN)):
        inside = (time >= times[f"{window}_from"] - 1e-9) & (time <= times[f"{window}_to"] + 1e-9)
        for branch, leak in enumerate(leaks):
            tails[branch][inside] = leak
        held[(time >= times[f"{window}_from"] - 1e-6) & (time <= times[f"{window}_to"] + 0.4e-6)] = volts
        supply[inside] = down

    table = {"time": time, "v(vdd)": vdd, "v(pd)": pd, "v(held)": held, "i(vsupply)": -supply}
    for branch, tail in enumerate(tails):
        table[f"i(vhold{branch})"] = -tail
    return table


DELAYS = [4.0e-6, 3.0e-6, 3.1e-6, 3.2e-6, 3.3e-6, 3.4e-6, 3.5e-6]


def figure_values(results, name):
    return [value for figure, value, _ in results if figure == name]


# settling

def test_settle_of_a_first_order_rise():
    time = np.linspace(0, 10e-6, 100001)
    current = 50 * UA * (1 - np.exp(-np.clip(time - 2e-6, 0, None) / TAU))
    expected = 2e-6 + TAU * math.log(100) - 1e-6
    assert wake.settle_time(time, current, 1e-6, 10e-6, 50 * UA) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("values, expected", [
    ([100, 52, 50, 50], 1.75),
    ([0, 48, 50, 50], 1.75),
    ([0, 48, 52, 50], 2.75),
])
def test_settle_crosses_the_band_edge_on_the_side_it_comes_from(values, expected):
    time = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-6
    current = np.array(values, dtype=float) * UA
    assert wake.settle_time(time, current, 0.0, 3e-6, 50 * UA) == pytest.approx(expected * 1e-6, rel=1e-9)


def test_tail_that_never_arrives_gets_the_whole_window():
    time = np.linspace(0, 10e-6, 1001)
    current = np.full_like(time, 45 * UA)
    assert wake.settle_time(time, current, 2e-6, 10e-6, 50 * UA) == pytest.approx(8e-6)


def test_tail_inside_the_band_throughout_settles_at_once():
    time = np.linspace(0, 10e-6, 1001)
    current = np.full_like(time, 50.2 * UA)
    assert wake.settle_time(time, current, 2e-6, 10e-6, 50 * UA) == 0.0


def test_settle_ignores_what_lies_before_the_window():
    time = np.linspace(0, 10e-6, 1001)
    current = np.where(time < 1e-6, 0.0, 50 * UA)
    assert wake.settle_time(time, current, 2e-6, 10e-6, 50 * UA) == 0.0


@pytest.mark.parametrize("start, stop, final", [
    (-1e-6, 5e-6, 50 * UA),
    (2e-6, 11e-6, 50 * UA),
    (5e-6, 2e-6, 50 * UA),
    (2e-6, 5e-6, 0.0),
    (2e-6, 5e-6, float("nan")),
])
def test_bad_settle_window_or_final_fails(start, stop, final):
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(FigureError):
        wake.settle_time(time, np.full_like(time, 50 * UA), start, stop, final)


def test_settle_of_garbled_data_fails():
    time = np.linspace(0, 10e-6, 101)
    current = np.full_like(time, 50 * UA)
    current[50] = np.nan
    with pytest.raises(FigureError):
        wake.settle_time(time, current, 1e-6, 9e-6, 50 * UA)
    with pytest.raises(FigureError):
        wake.settle_time(time[::-1], current, 1e-6, 9e-6, 50 * UA)


def test_wake_is_the_latest_tail_in_either_order():
    time = np.linspace(0, 10e-6, 100001)
    early = 50 * UA * (1 - np.exp(-time / TAU))
    late = 50 * UA * (1 - np.exp(-time / (2 * TAU)))
    expected = 2 * TAU * math.log(100)
    assert wake.wake_time(time, [early, late], 0.0, 10e-6, [50 * UA] * 2) == pytest.approx(expected, rel=1e-3)
    assert wake.wake_time(time, [late, early], 0.0, 10e-6, [50 * UA] * 2) == pytest.approx(expected, rel=1e-3)


def test_wake_needs_a_final_for_every_tail():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(FigureError):
        wake.wake_time(time, [np.full_like(time, 50 * UA)] * 2, 0.0, 10e-6, [50 * UA])


# overshoot

def test_overshoot_of_a_peak():
    time = np.linspace(0, 10e-6, 1001)
    current = np.where((time > 4e-6) & (time < 5e-6), 60 * UA, 50 * UA)
    assert wake.overshoot_pct(time, current, 1e-6, 10e-6, 50 * UA) == pytest.approx(20)


def test_overshoot_of_a_monotonic_rise_is_zero_not_negative():
    time = np.linspace(0, 10e-6, 1001)
    current = 50 * UA * (1 - np.exp(-time / TAU))
    assert wake.overshoot_pct(time, current, 0.0, 10e-6, 50 * UA) == 0.0


def test_overshoot_looks_only_inside_its_window():
    time = np.linspace(0, 10e-6, 1001)
    current = np.where(time < 1e-6, 90 * UA, 50 * UA)
    current[time > 9.5e-6] = 80 * UA
    assert wake.overshoot_pct(time, current, 2e-6, 9e-6, 50 * UA) == 0.0
    assert wake.overshoot_pct(time, current, 2e-6, 10e-6, 50 * UA) == pytest.approx(60)


def test_overshoot_of_a_tail_that_never_started_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(FigureError):
        wake.overshoot_pct(time, np.zeros_like(time), 0.0, 10e-6, 1e-9)


# rises

def rise_signal(levels):
    """A tail stepping through levels, as shares of 50 uA, one level a microsecond."""
    time = np.linspace(0, len(levels) * 1e-6, len(levels) * 100 + 1)
    index = np.minimum((time / 1e-6).astype(int), len(levels) - 1)
    return time, np.array(levels, dtype=float)[index] * 50 * UA


@pytest.mark.parametrize("levels, expected", [
    ([0, 0.5, 1, 1], 1),
    ([0, 0.4, 0, 1], 2),
    ([1, 0.05, 1, 1], 1),
    ([0, 0.11, 0, 1], 1),
    ([1, 0.8, 1, 1], 0),
    ([0, 0, 0, 0], 0),
    ([0, 1, 0.05, 1, 0.05, 1], 3),
])
def test_rises_known_answers(levels, expected):
    time, current = rise_signal(levels)
    assert wake.rises(time, current, 0.0, time[-1], 50 * UA) == expected


def test_rises_look_only_inside_their_window():
    time, current = rise_signal([0, 0.4, 0, 1, 0, 1])
    assert wake.rises(time, current, 2.5e-6, time[-1], 50 * UA) == 2
    assert wake.rises(time, current, 0.0, 3.5e-6, 50 * UA) == 2


@pytest.mark.parametrize("low, high", [(0.25, 0.1), (0.0, 0.25), (0.1, 1.0)])
def test_rises_need_ordered_thresholds(low, high):
    time, current = rise_signal([0, 1])
    with pytest.raises(FigureError):
        wake.rises(time, current, 0.0, time[-1], 50 * UA, low, high)


def test_rises_of_garbled_data_fail():
    time, current = rise_signal([0, 1, 1])
    current[30] = np.nan
    with pytest.raises(FigureError):
        wake.rises(time, current, 0.0, time[-1], 50 * UA)


def test_a_double_rise_is_counted_in_its_case_for_either_tail():
    times = timeline()
    cases = wake.read_cases(times)
    for branch, case_index in ((1, 2), (0, 3)):
        table = synthetic_run(times, DELAYS)
        case = cases[case_index]
        bump = (table["time"] > case.fall + 0.5e-6) & (table["time"] < case.fall + 1.0e-6)
        table[f"i(vhold{branch})"][bump] = -0.4 * FINALS[branch]
        counts = figure_values(wake.analyse(table, times)[0], "wake_rises")
        assert counts == [2 if index == case_index else 1 for index in range(7)]


# held node

def test_held_node_off_its_voltage_in_a_leakage_window_fails():
    times = timeline()
    table = synthetic_run(times, DELAYS)
    table["v(held)"][(table["time"] >= times["leak_high_from"]) & (table["time"] <= times["leak_high_to"])] = 0.5
    with pytest.raises(FigureError, match="leak_high"):
        wake.analyse(table, times)


# timeline

def test_cases_from_the_timeline():
    cases = wake.read_cases(timeline())
    assert [case.label for case in cases] == ["power-up with PD high", "PD held 15 ns", "PD held 50 ns", "PD held 200 ns",
                                              "PD held 2 us", "PD held 20 us", "PD held 100 us"]
    assert cases[0].pd_from == 0.0 and cases[0].fall == pytest.approx(7e-6)
    assert cases[0].end == pytest.approx(22e-6 - wake.EDGE_GUARD, abs=1e-12)
    assert cases[6].fall == pytest.approx(219.265e-6) and cases[6].end == pytest.approx(239.265e-6)


@pytest.mark.parametrize("name", ["wake_times_missing.txt", "wake_times_unordered.txt"])
def test_bad_timeline_fails(name):
    with pytest.raises(FigureError):
        wake.read_cases(figures.read_assignments(CASES / name))


def test_timeline_without_a_leakage_window_fails():
    times = timeline()
    del times["leak_high_to"]
    with pytest.raises(FigureError):
        wake.read_cases(times)


def test_leakage_read_outside_power_down_fails():
    times = timeline()
    table = synthetic_run(times, DELAYS)
    times["leak_high_from"], times["leak_high_to"] = times["fall6"] + 1e-6, times["fall6"] + 2e-6
    with pytest.raises(FigureError):
        wake.analyse(table, times)


def test_garbled_timeline_fails():
    with pytest.raises(FigureError):
        figures.read_assignments(CASES / "wake_times_garbled.txt")


def test_pd_pin_that_follows_the_timeline_passes():
    times = timeline()
    table = synthetic_run(times, DELAYS)
    wake.check_pd(table["time"], table["v(pd)"], table["v(vdd)"], wake.read_cases(times))


def test_pd_pin_with_a_missing_pulse_fails():
    times = timeline()
    table = synthetic_run(times, DELAYS)
    cases = wake.read_cases(times)
    table["v(pd)"][(table["time"] >= cases[3].pd_from) & (table["time"] < cases[3].fall)] = 0.0
    with pytest.raises(FigureError):
        wake.check_pd(table["time"], table["v(pd)"], table["v(vdd)"], cases)


def test_pd_pin_inverted_fails():
    times = timeline()
    table = synthetic_run(times, DELAYS)
    table["v(pd)"] = 1.8 - table["v(pd)"]
    with pytest.raises(FigureError):
        wake.check_pd(table["time"], table["v(pd)"], table["v(vdd)"], wake.read_cases(times))


# entry into power-down and the lowest tail after a wake

def entry_signal(jump_at, jump, width=5e-9, level=50 * UA):
    """A tail at level that jumps by the share jump for width at jump_at, then falls to zero at 1.2 us."""
    time = np.unique(np.concatenate([np.arange(0, 3e-6, 1e-9), [jump_at, jump_at + width]]))
    tail = np.where(time < 1.2e-6, level, 0.0)
    tail[(time >= jump_at) & (time <= jump_at + width)] = level * (1 + jump)
    return time, tail


def test_entry_peak_of_a_jump():
    time, tail = entry_signal(1.01e-6, 0.2)
    assert wake.entry_peak_pct(time, tail, 1e-6, 50 * UA) == pytest.approx(20, rel=1e-9)


def test_entry_peak_of_a_tail_that_only_falls_is_zero_not_negative():
    time, tail = entry_signal(1.01e-6, -0.5)
    assert wake.entry_peak_pct(time, tail, 1e-6, 50 * UA) == pytest.approx(0.0, abs=1e-9)


def test_entry_peak_looks_only_in_the_microsecond_after_the_rise():
    time, tail = entry_signal(2.05e-6, 0.3)
    assert wake.entry_peak_pct(time, tail, 1e-6, 50 * UA) == pytest.approx(0.0, abs=1e-9)
    # a jump before the rise raises the level it is measured against instead
    time, tail = entry_signal(0.5e-6, 1.0, width=0.1e-6)
    level = 1.1
    late = tail.copy()
    late[(time > 1.02e-6) & (time < 1.03e-6)] = 50 * UA * 1.21
    assert wake.entry_peak_pct(time, late, 1e-6, 50 * UA) == pytest.approx((1.21 - level) * 100, rel=1e-2)


@pytest.mark.parametrize("rise", [0.5e-6, 2.5e-6])
def test_entry_window_outside_the_run_fails(rise):
    time, tail = entry_signal(1.01e-6, 0.2)
    with pytest.raises(FigureError):
        wake.entry_peak_pct(time, tail, rise, 50 * UA)


def test_entry_against_a_tail_that_never_started_fails():
    time, tail = entry_signal(1.01e-6, 0.2)
    with pytest.raises(FigureError):
        wake.entry_peak_pct(time, tail, 1e-6, 0.0)


def test_lowest_tail_in_either_order():
    time = np.linspace(0, 1e-6, 101)
    deep = np.where((time > 0.4e-6) & (time < 0.5e-6), -3 * UA, 50 * UA)
    shallow = np.where((time > 0.4e-6) & (time < 0.5e-6), -1 * UA, 50 * UA)
    assert wake.lowest_tail(time, [shallow, deep], 0, 1e-6) == (pytest.approx(-3 * UA), 1)
    assert wake.lowest_tail(time, [deep, shallow], 0, 1e-6) == (pytest.approx(-3 * UA), 0)
    # outside the window it is not seen
    assert wake.lowest_tail(time, [deep], 0.6e-6, 1e-6) == (pytest.approx(50 * UA), 0)


def test_lowest_tail_of_nothing_fails():
    with pytest.raises(FigureError):
        wake.lowest_tail(np.linspace(0, 1e-6, 11), [], 0, 1e-6)
    with pytest.raises(FigureError):
        wake.lowest_tail(np.linspace(0, 1e-6, 11), [np.full(11, np.nan)], 0, 1e-6)


# the whole bench

def test_figures_of_a_run():
    times = timeline()
    results, _ = wake.analyse(synthetic_run(times, DELAYS), times)

    # the latest tail sets each case's wake, and the slowest final settles last
    wakes = figure_values(results, "wake_us")
    # the power-up case settles 0.8% high, so against the run's own finals it enters the band sooner
    first = DELAYS[0] + TAU * math.log(FIRST_SETTLES_AT / (FIRST_SETTLES_AT - 0.99))
    expected = [first] + [delay + TAU * math.log(100) for delay in DELAYS[1:]]
    assert wakes == pytest.approx([value * 1e6 for value in expected], rel=1e-3)
    overshoots = [(FIRST_SETTLES_AT - 1) * 100] * 4 + [0.0] * 24
    assert figure_values(results, "wake_overshoot_pct") == pytest.approx(overshoots, abs=1e-9)
    assert figure_values(results, "wake_rises") == [1] * 7
    # the synthetic tails fall at once on entry and rise from zero after each wake
    assert figure_values(results, "pd_entry_peak_pct") == [0.0] * 24
    assert figure_values(results, "wake_lowest_tail_ua") == pytest.approx([0.0] * 7, abs=1e-9)

    assert figure_values(results, "pd_current_ua") == pytest.approx([(SUPPLY_DOWN + sum(LEAK_HIGH)) * 1e6], rel=1e-6)
    leaks = figure_values(results, "pd_tail_leakage_na")
    assert leaks == pytest.approx([abs(leak) * 1e9 for leak in LEAK_LOW + LEAK_HIGH], rel=1e-6)


def test_overshoot_is_read_after_the_falling_edge_for_each_tail():
    times = timeline()
    table = synthetic_run(times, DELAYS)
    cases = wake.read_cases(times)
    time = table["time"]
    entry = (time > cases[3].pd_from) & (time < cases[3].pd_from + 20e-9)
    table["i(vhold0)"][entry] = -2 * FINALS[0]
    spike = (time > cases[3].fall + 4.5e-6) & (time < cases[3].fall + 4.6e-6)
    table["i(vhold1)"][spike] = -1.1 * FINALS[1]
    results, _ = wake.analyse(table, times)
    overshoots = figure_values(results, "wake_overshoot_pct")
    assert overshoots[3 * 4 + 1] == pytest.approx(10, rel=1e-6)
    assert overshoots[3 * 4 + 0] == pytest.approx(0, abs=1e-9)
    assert sum(overshoots[4:]) == pytest.approx(10, rel=1e-6)
    # The entry spike is read as the entry peak of its own case and tail. The synthetic tail drops to
    # zero at the rise itself, which takes about 0.3% off the mean before.
    entries = figure_values(results, "pd_entry_peak_pct")
    assert entries[2 * 4 + 0] == pytest.approx(100, abs=0.5)
    assert sum(entries) == pytest.approx(entries[2 * 4 + 0], rel=1e-9)


def test_lowest_tail_is_read_in_each_wake():
    times = timeline()
    table = synthetic_run(times, DELAYS)
    cases = wake.read_cases(times)
    time = table["time"]
    dip = (time > cases[4].fall + 0.5e-6) & (time < cases[4].fall + 0.6e-6)
    table["i(vhold2)"][dip] = 2 * UA
    results, _ = wake.analyse(table, times)
    lowest = figure_values(results, "wake_lowest_tail_ua")
    assert lowest[4] == pytest.approx(-2, rel=1e-6)
    assert sum(lowest) == pytest.approx(-2, rel=1e-6)


def test_a_tail_stuck_in_one_case_fails_that_wake():
    times = timeline()
    results, cases = wake.analyse(synthetic_run(times, DELAYS, stuck=(2, 3)), times)
    wakes = figure_values(results, "wake_us")
    assert wakes[2] == pytest.approx((cases[2].end - cases[2].fall) * 1e6)
    assert wakes[2] > 10
    assert wakes[3] < 5


def test_circuit_that_never_starts_fails():
    times = timeline()
    table = synthetic_run(times, DELAYS)
    for branch in range(4):
        table[f"i(vhold{branch})"] = np.zeros_like(table["time"])
    with pytest.raises(FigureError):
        wake.analyse(table, times)


def test_run_shorter_than_the_timeline_fails():
    times = timeline()
    with pytest.raises(FigureError):
        wake.analyse(figures.read_table(CASES / "wake_tran_truncated.txt"), times)


def test_curve_starts_before_the_falling_edge():
    times = timeline()
    table = synthetic_run(times, DELAYS)
    cases = wake.read_cases(times)
    curve = wake.curve(table, cases[5])
    assert curve[0, 0] == pytest.approx(-1e-6, abs=1e-8)
    assert curve[-1, 0] == pytest.approx(10e-6, abs=1e-8)
    assert curve[0, 1] == pytest.approx(1.8) and curve[-1, 1] == 0.0
    assert curve[-1, 2:] == pytest.approx(FINALS, rel=1e-6)


def test_entry_curve_starts_before_the_rising_edge():
    times = timeline()
    table = synthetic_run(times, DELAYS)
    cases = wake.read_cases(times)
    curve = wake.curve(table, cases[5], before=0.2e-6, after=2e-6, edge="rise")
    assert curve[0, 0] == pytest.approx(-0.2e-6, abs=1e-8)
    assert curve[-1, 0] == pytest.approx(2e-6, abs=1e-8)
    assert curve[0, 1] == 0.0 and curve[-1, 1] == pytest.approx(1.8)
    assert curve[0, 2:] == pytest.approx(FINALS, rel=1e-6)
    assert curve[-1, 2:] == pytest.approx([0.0] * 4, abs=1e-12)


def test_curve_of_an_unknown_edge_fails():
    times = timeline()
    with pytest.raises(FigureError):
        wake.curve(synthetic_run(times, DELAYS), wake.read_cases(times)[5], edge="middle")


# the post script

def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "wake.py")], cwd=ROOT, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def write_run(folder, table, times_file):
    names = list(table)
    np.savetxt(folder / "wake_tran.txt", np.column_stack([table[name] for name in names]), fmt="%.10e",
               header=" ".join(names), comments="")
    (folder / "wake_times.txt").write_text(times_file.read_text())


def test_post_script_prints_every_figure(tmp_path):
    write_run(tmp_path, synthetic_run(timeline(), DELAYS), CASES / "wake_times.txt")
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names.count("wake_us") == 7 and names.count("wake_overshoot_pct") == 28 and names.count("wake_rises") == 7
    assert names.count("pd_current_ua") == 1 and names.count("pd_tail_leakage_na") == 8
    assert names.count("pd_entry_peak_pct") == 24 and names.count("wake_lowest_tail_ua") == 7
    assert (tmp_path / "wake_curve.txt").exists() and (tmp_path / "wake_entry_curve.txt").exists()


def test_post_script_fails_without_its_table(tmp_path):
    (tmp_path / "wake_times.txt").write_text((CASES / "wake_times.txt").read_text())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "wake_us" not in done.stdout


def test_post_script_fails_on_a_garbled_timeline(tmp_path):
    write_run(tmp_path, synthetic_run(timeline(), DELAYS), CASES / "wake_times_garbled.txt")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "wake_us" not in done.stdout

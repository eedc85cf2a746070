import importlib.util
import tomllib
from pathlib import Path

import numpy as np
import pytest

from reuref import pulse, trim
from reuref.figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
UA = 1e-6
NS = 1e-9
US = 1e-6
BEFORE = np.array([50.0, 50.5, 49.5, 51.0]) * UA
RISE = 0.5 * US
FALL = RISE + 100 * NS
END = FALL + 12 * US


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def grid():
    return np.unique(np.concatenate([np.arange(0.0, END, 2 * NS), [RISE, FALL, END]]))


def shape(time, points):
    """A share of the value before, linear between (time after RISE or FALL, share) points."""
    moments, shares = zip(*points)
    return np.interp(time, moments, shares)


def run(*shapes):
    """Time and tails, one shape a tail, the last shape repeated for the tails not given."""
    time = grid()
    shapes = list(shapes) + [shapes[-1]] * (len(BEFORE) - len(shapes))
    tails = np.column_stack([shape(time, points) * value for points, value in zip(shapes, BEFORE)])
    return time, tails


def judge(*shapes):
    time, tails = run(*shapes)
    return pulse.judge(time, tails, BEFORE, RISE, FALL, END)


FLAT = [(0.0, 1.0), (END, 1.0)]


def dip(depth):
    return [(0.0, 1.0), (RISE + 5 * NS, 1.0), (RISE + 20 * NS, 1 - depth), (RISE + 50 * NS, 1.0), (END, 1.0)]


def taken(wake=3 * US, ramp=0.5 * US, peak=0.0, floor=0.0):
    """Down to floor once PD rises, held to wake after PD falls, then a ramp back, with an optional peak."""
    points = [(0.0, 1.0), (RISE + 2 * NS, 1.0), (RISE + 12 * NS, floor), (FALL + wake, floor), (FALL + wake + ramp, 1.0)]
    if peak:
        top = FALL + wake + ramp
        points[-1] = (top, 1 + peak)
        points += [(top + 200 * NS, 1 + peak), (top + 400 * NS, 1.0)]
    return points + [(END, 1.0)]


def twice(wake=3 * US):
    return [(0.0, 1.0), (RISE + 2 * NS, 1.0), (RISE + 12 * NS, 0.0), (FALL + 1 * US, 0.0), (FALL + 1.1 * US, 0.4),
            (FALL + 1.5 * US, 0.4), (FALL + 1.6 * US, 0.0), (FALL + wake, 0.0), (FALL + wake + 0.5 * US, 1.0), (END, 1.0)]


def drop(share):
    return [(0.0, 1.0), (RISE + 5 * NS, 1.0), (RISE + 50 * NS, share), (FALL + 300 * NS, 1.0), (END, 1.0)]


# classes with known answers

def test_a_dip_of_half_a_percent_is_ignored():
    verdict = judge(dip(0.005))
    assert verdict.kind == pulse.IGNORED
    assert verdict.deviation_pct == pytest.approx(0.5, abs=1e-6)
    assert not verdict.long_side


def test_a_dip_of_one_and_a_half_percent_is_neither():
    verdict = judge(dip(0.015))
    assert verdict.kind == pulse.NEITHER
    assert verdict.reasons == ["fell to 98.5%, not under 10%"]


def test_a_drop_with_one_rise_is_taken_with_its_wake():
    verdict = judge(taken())
    assert verdict.kind == pulse.TAKEN
    assert verdict.rises == [1, 1, 1, 1]
    # the ramp from 0 reaches 99% 0.495 us after it starts, 3 us after PD falls
    assert verdict.wake_us == pytest.approx(3.495, abs=0.005)
    assert verdict.overshoot_pct == 0.0
    assert verdict.long_side


def test_a_drop_with_two_rises_is_neither():
    verdict = judge(twice())
    assert verdict.kind == pulse.NEITHER
    assert verdict.rises == [2, 2, 2, 2]
    assert verdict.reasons == ["2 rises"]


def test_a_drop_to_thirty_percent_only_is_neither_on_the_long_side():
    verdict = judge(drop(0.3))
    assert verdict.kind == pulse.NEITHER
    assert verdict.reasons == ["fell to 30%, not under 10%"]
    assert verdict.long_side


def test_a_drop_to_sixty_percent_lies_on_the_short_side():
    verdict = judge(drop(0.6))
    assert verdict.kind == pulse.NEITHER
    assert not verdict.long_side


def test_a_slow_wake_past_ten_us_is_neither():
    verdict = judge(taken(wake=10 * US))
    assert verdict.kind == pulse.NEITHER
    assert verdict.wake_us == pytest.approx(10.495, abs=0.005)
    assert verdict.reasons == ["wake 10.5 us"]


def test_a_wake_just_inside_ten_us_is_taken():
    assert judge(taken(wake=9.4 * US)).kind == pulse.TAKEN


def test_tails_that_never_come_back_are_neither():
    verdict = judge([(0.0, 1.0), (RISE + 2 * NS, 1.0), (RISE + 12 * NS, 0.0), (END, 0.0)])
    assert verdict.kind == pulse.NEITHER
    assert verdict.reasons == ["0 rises", "wake 12 us"]


def test_an_overshoot_of_twelve_percent_is_neither():
    verdict = judge(taken(peak=0.12))
    assert verdict.kind == pulse.NEITHER
    assert verdict.overshoot_pct == pytest.approx(12, abs=1e-6)
    assert verdict.reasons == ["overshoot 12%"]


def test_an_overshoot_of_eight_percent_is_taken():
    verdict = judge(taken(peak=0.08))
    assert verdict.kind == pulse.TAKEN
    assert verdict.overshoot_pct == pytest.approx(8, abs=1e-6)


def test_a_floor_of_twelve_percent_is_not_taken():
    verdict = judge(taken(floor=0.12))
    assert verdict.kind == pulse.NEITHER
    assert verdict.reasons == ["fell to 12%, not under 10%"]
    assert judge(taken(floor=0.08)).kind == pulse.TAKEN


def test_a_tail_dipping_before_the_pulse_is_not_read_into_it():
    time, tails = run(FLAT)
    tails[time < RISE - 10 * NS] *= 0.9
    assert pulse.judge(time, tails, BEFORE, RISE, FALL, END).kind == pulse.IGNORED


# worst of the four tails, in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_one_tail_outside_the_ignored_band_makes_the_pulse_neither(order):
    verdict = judge(*[dip(0.015), dip(0.005), dip(0.005), dip(0.005)][::order])
    assert verdict.kind == pulse.NEITHER
    assert verdict.deviation_pct == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_one_tail_that_stays_up_makes_the_pulse_neither(order):
    verdict = judge(*[taken(floor=0.3), taken(), taken(), taken()][::order])
    assert verdict.kind == pulse.NEITHER
    assert verdict.reasons == ["fell to 30%, not under 10%"]


@pytest.mark.parametrize("order", [1, -1])
def test_one_tail_that_rises_twice_makes_the_pulse_neither(order):
    verdict = judge(*[twice(), taken(), taken(), taken()][::order])
    assert verdict.kind == pulse.NEITHER
    assert sorted(verdict.rises) == [1, 1, 1, 2]
    assert verdict.reasons == ["2 rises"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_overshoot_and_the_latest_wake_count(order):
    verdict = judge(*[taken(peak=0.12), taken(wake=5 * US), taken(), taken()][::order])
    assert verdict.overshoot_pct == pytest.approx(12, abs=1e-6)
    assert verdict.wake_us == pytest.approx(5.495, abs=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_one_tail_under_half_puts_the_pulse_on_the_long_side(order):
    assert judge(*[drop(0.45), drop(0.6), drop(0.6), drop(0.6)][::order]).long_side


@pytest.mark.parametrize("counts, worst", [
    ([1, 1, 1, 1], 1),
    ([1, 2, 1, 1], 2),
    ([0, 1, 1, 1], 0),
    ([0, 2], 2),
    ([2, 0], 2),
    ([3, 1, 0], 3),
    ([0, 1, 3], 3),
])
def test_worst_rises(counts, worst):
    assert pulse.worst_rises(counts) == worst


def test_worst_rises_of_nothing_fails():
    with pytest.raises(FigureError):
        pulse.worst_rises([])


# garbled runs

def test_garbled_runs_fail():
    time, tails = run(taken())
    broken = tails.copy()
    broken[100, 2] = np.nan
    for arguments in [
        (time, broken, BEFORE, RISE, FALL, END),
        (time, tails[:-1], BEFORE, RISE, FALL, END),
        (time, tails[:, 0], BEFORE, RISE, FALL, END),
        (time[::-1], tails, BEFORE, RISE, FALL, END),
        (time, tails, BEFORE[:3], RISE, FALL, END),
        (time, tails, BEFORE * 0.01, RISE, FALL, END),
        (time, tails, BEFORE, FALL, RISE, END),
        (time, tails, BEFORE, RISE, FALL, END + 1 * US),
        (time, tails, BEFORE, -1 * US, FALL, END),
        (time, [["a"] * 4] * len(time), BEFORE, RISE, FALL, END),
    ]:
        with pytest.raises(FigureError):
            pulse.judge(*arguments)


# value before

def test_value_before_is_each_tails_mean():
    time, tails = run(FLAT)
    assert pulse.value_before(time, tails, 0.1 * US, 0.45 * US) == pytest.approx(BEFORE, rel=1e-12)


def test_a_tail_moving_before_the_pulse_fails():
    time, tails = run(FLAT)
    tails[:, 1] *= 1 + 0.01 * time / US
    with pytest.raises(FigureError, match="tail 1 moved"):
        pulse.value_before(time, tails, 0.1 * US, 0.45 * US)


@pytest.mark.parametrize("start, stop", [(-0.1 * US, 0.45 * US), (0.45 * US, 0.1 * US), (0.1 * US, END + US)])
def test_value_before_outside_the_run_fails(start, stop):
    time, tails = run(FLAT)
    with pytest.raises(FigureError):
        pulse.value_before(time, tails, start, stop)


def test_value_before_of_a_stopped_circuit_fails():
    time, tails = run(FLAT)
    with pytest.raises(FigureError, match="not running"):
        pulse.value_before(time, tails * 1e-3, 0.1 * US, 0.45 * US)


# start of each run at the session's operating point

def test_a_run_starting_at_the_operating_point_passes():
    pulse.check_start(BEFORE * (1 + 5e-7), BEFORE)


@pytest.mark.parametrize("first", [
    BEFORE * (1 + 2e-6),
    BEFORE[::-1],
    np.concatenate([BEFORE[:3], [BEFORE[3] * 0.999]]),
    BEFORE[:3],
    np.array([np.nan, *BEFORE[1:]]),
])
def test_a_run_starting_elsewhere_fails(first):
    with pytest.raises(FigureError):
        pulse.check_start(first, BEFORE)


def test_a_stopped_operating_point_fails():
    with pytest.raises(FigureError, match="not running"):
        pulse.check_start(BEFORE * 1e-3, BEFORE * 1e-3)


# the PD pulse read back

HIGH = 1.62
EDGE = 0.2 * NS


def pd_wave(rise, width, edge=EDGE, fall_edge=None, high=HIGH):
    fall, fall_edge = rise + width, fall_edge or edge
    moments = [0.0, rise - edge / 2, rise + edge / 2, fall - fall_edge / 2, fall + fall_edge / 2, END]
    time = np.unique(np.concatenate([np.linspace(0.0, END, 2001), moments]))
    return time, np.interp(time, moments, [0, 0, high, high, 0, 0])


def test_pulse_read_back():
    edges = pulse.read_pulse(*pd_wave(RISE, 16 * NS), HIGH)
    assert edges.rise == pytest.approx(RISE, abs=1e-15)
    assert edges.width == pytest.approx(16 * NS, abs=1e-15)
    assert edges.rise_time == pytest.approx(0.8 * EDGE, abs=1e-15)
    assert edges.fall_time == pytest.approx(0.8 * EDGE, abs=1e-15)
    pulse.check_pulse(edges, RISE, 16 * NS, EDGE, 1e-12)
    assert pulse.read_pulse(*pd_wave(RISE, 16 * NS, fall_edge=2 * EDGE), HIGH).fall_time == pytest.approx(1.6 * EDGE, abs=1e-15)


@pytest.mark.parametrize("rise, width, edge, fall_edge", [
    (RISE, 32 * NS, EDGE, EDGE),
    (RISE, 8 * NS, EDGE, EDGE),
    (RISE, 16 * NS + 2e-12, EDGE, EDGE),
    (RISE + 1 * NS, 16 * NS, EDGE, EDGE),
    (RISE, 16 * NS, 2 * EDGE, EDGE),
    (RISE, 16 * NS, EDGE, 2 * EDGE),
])
def test_a_pulse_unlike_the_one_asked_for_fails(rise, width, edge, fall_edge):
    edges = pulse.read_pulse(*pd_wave(rise, width, edge, fall_edge), HIGH)
    with pytest.raises(FigureError):
        pulse.check_pulse(edges, RISE, 16 * NS, EDGE, 1e-12)


def test_two_pulses_or_none_fail():
    time, pd = pd_wave(RISE, 16 * NS)
    second = np.where((time > 2 * US) & (time < 3 * US), HIGH, 0.0)
    for wave in (pd + second, np.zeros_like(pd), HIGH - pd, np.where(time > RISE, HIGH, 0.0)):
        with pytest.raises(FigureError):
            pulse.read_pulse(time, wave, HIGH)


def test_a_garbled_pd_fails():
    time, pd = pd_wave(RISE, 16 * NS)
    pd[5] = np.nan
    for arguments in [(time, pd, HIGH), (time, pd[:-1], HIGH), (time, np.column_stack([pd, pd]), HIGH),
                      (time, np.nan_to_num(pd), float("nan")), (time, np.nan_to_num(pd), 0.0)]:
        with pytest.raises(FigureError):
            pulse.read_pulse(*arguments)


# side of a bisection width from a short run

def side_run(lowest, at=0.6e-6):
    time = np.linspace(0, 1.5e-6, 1501)
    tails = np.column_stack([np.full_like(time, 50e-6), np.full_like(time, 51e-6)])
    tails[np.abs(time - at) < 2e-9, 1] = lowest * 51e-6
    return time, tails, [50e-6, 51e-6]


@pytest.mark.parametrize("lowest, expected", [(0.45, True), (0.55, False), (0.02, True), (0.98, False)])
def test_side_from_a_short_run(lowest, expected):
    time, tails, before = side_run(lowest)
    assert pulse.falls_past_half(time, tails, before, 0.5e-6, 1.5e-6) is expected
    # the other tail's column order does not matter
    assert pulse.falls_past_half(time, tails[:, ::-1], before[::-1], 0.5e-6, 1.5e-6) is expected


def test_side_looks_only_after_the_rise():
    time, tails, before = side_run(0.2, at=0.3e-6)
    assert pulse.falls_past_half(time, tails, before, 0.5e-6, 1.5e-6) is False


@pytest.mark.parametrize("rise, end", [(0.5e-6, 2e-6), (-1e-7, 1e-6), (1e-6, 0.9e-6)])
def test_side_of_a_window_outside_the_run_fails(rise, end):
    time, tails, before = side_run(0.2)
    with pytest.raises(FigureError):
        pulse.falls_past_half(time, tails, before, rise, end)


def test_side_of_garbled_tails_fails():
    time, tails, before = side_run(0.2)
    tails[5, 0] = np.nan
    with pytest.raises(FigureError):
        pulse.falls_past_half(time, tails, before, 0.5e-6, 1.5e-6)
    with pytest.raises(FigureError):
        pulse.falls_past_half(time, tails, [50e-6], 0.5e-6, 1.5e-6)


# ISUM at the kick's peak

def kick_run(kick_from, kick_to, bump_at, bump):
    time = np.linspace(0, 5e-6, 5001)
    kick = np.where((time >= kick_from) & (time < kick_to), 1.8, 0.0)
    isum = np.full_like(time, 0.05)
    isum[np.argmin(np.abs(time - bump_at))] = bump
    return time, kick, isum


def test_kick_peak_is_read_while_the_kick_is_high():
    assert pulse.kick_peak(*kick_run(1e-6, 1.1e-6, 1.05e-6, 0.12), 1.8) == pytest.approx(0.12)


def test_kick_peak_is_read_up_to_a_microsecond_after_the_kick():
    assert pulse.kick_peak(*kick_run(1e-6, 1.1e-6, 1.9e-6, 0.3), 1.8) == pytest.approx(0.3)
    # later, or before the kick, it is not
    assert pulse.kick_peak(*kick_run(1e-6, 1.1e-6, 2.3e-6, 0.3), 1.8) == pytest.approx(0.05)
    assert pulse.kick_peak(*kick_run(1e-6, 1.1e-6, 0.5e-6, 0.3), 1.8) == pytest.approx(0.05)


def test_a_run_without_a_kick_fails():
    time, kick, isum = kick_run(1e-6, 1.1e-6, 1.05e-6, 0.12)
    with pytest.raises(FigureError, match="never rose"):
        pulse.kick_peak(time, kick * 0.4, isum, 1.8)


def test_kick_peak_of_garbled_columns_fails():
    time, kick, isum = kick_run(1e-6, 1.1e-6, 1.05e-6, 0.12)
    isum[10] = np.nan
    with pytest.raises(FigureError):
        pulse.kick_peak(time, kick, isum, 1.8)
    with pytest.raises(FigureError):
        pulse.kick_peak(time[:-1], kick, isum, 1.8)


# bracket from the fixed widths

class Sides:
    """A long-side rule with a known boundary that remembers what it was asked."""

    def __init__(self, boundary):
        self.boundary, self.asked = boundary, []

    def __call__(self, width):
        self.asked.append(width)
        return width > self.boundary


@pytest.mark.parametrize("boundary, expected", [(7.3, (5.0, 20.0)), (3.0, (1.0, 5.0)), (150.0, (100.0, 1000.0)),
                                                (0.7, (0.5, 1.0))])
def test_bracket_from_the_fixed_widths(boundary, expected):
    sides = Sides(boundary)
    assert pulse.bracket(sides, (20.0, 1.0, 1000.0, 5.0, 100.0), 0.5) == expected
    # the lowest width is judged only when every fixed width lies on the long side
    assert (0.5 in sides.asked) == (boundary < 1.0)


def test_bracket_with_every_width_short_fails():
    with pytest.raises(FigureError, match="short side"):
        pulse.bracket(Sides(2000.0), (1.0, 5.0, 20.0, 100.0, 1000.0), 0.5)


def test_bracket_with_every_width_long_fails():
    with pytest.raises(FigureError, match="long side"):
        pulse.bracket(Sides(0.2), (1.0, 5.0, 20.0, 100.0, 1000.0), 0.5)


@pytest.mark.parametrize("widths", [(1.0, 5.0, 20.0), (20.0, 5.0, 1.0)])
def test_bracket_of_sides_out_of_order_fails(widths):
    # 5 ns on the long side and 20 ns on the short side, in either order of asking
    with pytest.raises(FigureError, match="short side but"):
        pulse.bracket(lambda width: width == 5.0, widths, 0.5)


@pytest.mark.parametrize("widths, lowest", [((), 0.5), ((1.0, 5.0), 1.0), ((1.0, 5.0), float("nan"))])
def test_bracket_of_bad_widths_fails(widths, lowest):
    with pytest.raises(FigureError):
        pulse.bracket(Sides(3.0), widths, lowest)


# bisection

def test_bisection_finds_a_known_boundary():
    asked = []

    def long_side(width):
        asked.append(width)
        return width >= 7.3

    boundary = pulse.bisect(long_side, 0.5, 64.0, 0.25)
    assert abs(boundary - 7.3) < 0.125
    assert asked[:2] == [0.5, 64.0]
    assert len(asked) == 2 + 8
    assert 0.125 <= 63.5 / 2**8 < 0.25


def test_bisection_of_a_boundary_near_the_long_end():
    assert abs(pulse.bisect(lambda width: width > 60.1, 0.5, 64.0, 0.25) - 60.1) < 0.125


@pytest.mark.parametrize("long_side", [lambda width: True, lambda width: False, lambda width: width < 10])
def test_bisection_with_both_ends_on_one_side_fails(long_side):
    with pytest.raises(FigureError, match="side"):
        pulse.bisect(long_side, 0.5, 64.0, 0.25)


@pytest.mark.parametrize("short, long, resolution", [(64.0, 0.5, 0.25), (0.0, 64.0, 0.25), (0.5, float("nan"), 0.25),
                                                     (0.5, 64.0, 0.0)])
def test_a_bad_bracket_fails(short, long, resolution):
    with pytest.raises(FigureError):
        pulse.bisect(lambda width: width > 7.3, short, long, resolution)


# limits

def rows(path):
    config = tomllib.loads((ROOT / path).read_text())
    found = {row["name"]: row for row in config.get("spec", [])}
    if "include" in config:
        found.update(rows(config["include"]))
    return found


def test_taken_limits_are_those_of_the_wake_rows():
    spec = rows("signoff/reuref.toml")
    assert spec["wake"]["unit"] == "us" and spec["wake"]["max"] == pytest.approx(pulse.WAKE_LIMIT / US, rel=1e-12)
    assert spec["wake_overshoot"]["unit"] == "%" and spec["wake_overshoot"]["max"] == pulse.OVERSHOOT_LIMIT


# records of the runs

def test_runs_round_trip(tmp_path):
    verdicts = [judge(taken()), judge(*[twice(), taken()]), judge(dip(0.005))]
    written = [pulse.record("ss_cold", 15, width, verdict) for width, verdict in zip((20.0, 16.0, 0.5), verdicts)]
    pulse.write_runs(tmp_path / "runs.csv", written)
    read = pulse.read_runs(tmp_path / "runs.csv")
    assert [row["class"] for row in read] == ["taken", "neither", "ignored"]
    assert [row["rises"] for row in read] == [1, 2, 0]
    assert read[1]["reason"] == "2 rises"
    assert read[0]["wake_us"] == pytest.approx(3.495, abs=0.005)
    assert read[0]["code"] == 15 and read[0]["corner"] == "ss_cold"


@pytest.mark.parametrize("name", ["pulse_runs_header.csv", "pulse_runs_number.csv", "pulse_runs_class.csv",
                                  "pulse_runs_reason.csv", "pulse_runs_short_row.csv", "pulse_runs_empty.csv",
                                  "pulse_runs_nan.csv"])
def test_garbled_runs_tables_fail(name):
    with pytest.raises(FigureError):
        pulse.read_runs(CASES / name)


def test_a_missing_runs_table_fails(tmp_path):
    with pytest.raises(OSError):
        pulse.read_runs(tmp_path / "pulse_runs.csv")


def test_scan_widths():
    widths = pulse.scan_widths()
    assert len(widths) == 133 and widths == sorted(widths)
    assert widths[:2] == [0.5, 1.0] and widths[119] == 60.0 and widths[-1] == 1000.0
    assert {16.0, 100.0, 63.1, 794.3} <= set(widths)


# the bench's code

@pytest.mark.parametrize("value, code", [("0", 0), ("15.0", 15), ("7", 7)])
def test_code_from_signoff(monkeypatch, value, code):
    bench = load("benches/pulse.py", "pulse_bench")
    monkeypatch.setenv("SIGNOFF_CODE", value)
    assert bench.read_code() == code


@pytest.mark.parametrize("value", ["7.5", "16", "-1", "fifteen", "", None])
def test_a_bad_or_missing_code_fails(monkeypatch, value):
    bench = load("benches/pulse.py", "pulse_bench")
    if value is None:
        monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CODE", value)
    with pytest.raises(trim.MeasureError):
        bench.read_code()


# the scan's page

def scan_folder(tmp_path, cases, widths):
    verdicts = {pulse.TAKEN: judge(taken()), pulse.IGNORED: judge(dip(0.005)), pulse.NEITHER: judge(twice())}
    for corner, code, classes in cases:
        folder = tmp_path / "spec" / "pulse_scan" / f"{corner}_code_{code}.0"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text((CASES / "pulse_scan_cells.spice").read_text())
        pulse.write_runs(folder / "pulse_runs.csv",
                         [pulse.record(corner, code, width, verdicts[kind]) for width, kind in zip(widths, classes)])
    return tmp_path


def test_scan_page(tmp_path):
    page = load("doc/pulse_scan.py", "pulse_scan_page")
    widths = [0.5, 1.0, 1.5, 2.0, 2.5, 3.0]
    classes = ["ignored", "ignored", "neither", "taken", "neither", "taken"]
    run = scan_folder(tmp_path, [("ss_cold", 15, classes), ("tt", 0, ["ignored"] + ["taken"] * 5)], widths)
    cases = page.read_scan(run, widths)
    assert [(case.corner, case.code) for case in cases] == [("tt", 0), ("ss_cold", 15)]
    assert cases[1].extracted == ["reuref_ptat", "reuref_mirror"]
    assert page.ranges(cases[1].rows, "ignored") == "0.5 to 1"
    assert page.ranges(cases[1].rows, "neither") == "1.5, 2.5"
    assert page.ranges(cases[1].rows, "taken") == "2, 3"
    assert page.ranges(cases[0].rows, "neither") == "none"
    text = page.render(cases, run, "make pulse-scan", "abc1234", [], "2000-01-01")
    assert "generated by doc/pulse_scan.py" in text and "commit abc1234" in text
    assert ["ss_cold", "15", "2.5", "2", "rises"] in [line.split() for line in text.splitlines()]


def test_scan_page_of_an_incomplete_run_fails(tmp_path):
    page = load("doc/pulse_scan.py", "pulse_scan_page")
    widths = [0.5, 1.0, 1.5]
    run = scan_folder(tmp_path, [("tt", 0, ["ignored"] * 3)], widths)
    with pytest.raises(FigureError):
        page.read_scan(run, widths + [2.0])
    (run / "spec" / "pulse_scan" / "ff_hot_code_0.0").mkdir()
    with pytest.raises(OSError):
        page.read_scan(run, widths)
    with pytest.raises(FigureError):
        page.read_scan(tmp_path / "nothing", widths)

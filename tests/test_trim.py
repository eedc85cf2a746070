import os
import runpy
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from reuref import trim
from reuref.spice import SpiceError
from reuref.trim import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
UA = 1e-6


# Code choice

def test_threshold():
    assert trim.threshold() == pytest.approx(4 * (50 + 0.5 * 1.075) * UA, rel=1e-12)


def test_choose_code_msb_first():
    tried = []

    def total(code):
        tried.append(code)
        return 4 * (trim.TAIL + (code - 5) * trim.STEP)

    assert trim.choose_code(total) == 5
    assert tried == [8, 4, 6, 5]


def test_choose_code_keeps_a_bit_at_the_threshold():
    assert trim.choose_code(lambda code: trim.threshold() * (1 if code <= 9 else 1.0001)) == 9
    assert trim.choose_code(lambda code: trim.threshold() * (1 if code < 9 else 1.0001)) == 8


def test_choose_code_ends():
    assert trim.choose_code(lambda code: 1.0) == 0
    assert trim.choose_code(lambda code: 0.0) == 15


@pytest.mark.parametrize("bad", [float("nan"), "garbled", [1.0, 2.0]])
def test_choose_code_garbled(bad):
    with pytest.raises(MeasureError):
        trim.choose_code(lambda code: bad)


# Span and step

def means_from_steps(steps_ua, start_ua=40.0):
    return np.concatenate([[start_ua], start_ua + np.cumsum(steps_ua)]) * UA


def test_span_and_step_even():
    means = means_from_steps([1.0] * 15)
    assert trim.mid_current(means) == pytest.approx(47.5 * UA)
    assert trim.span_pct(means) == pytest.approx(7.5 / 47.5 * 100)
    assert trim.step_pct(means) == pytest.approx(np.full(15, 1 / 47.5 * 100))


@pytest.mark.parametrize("low, high", [(1.0, 2.0), (2.0, 1.0)])
def test_span_takes_the_shorter_reach(low, high):
    means = means_from_steps([low] * 7 + [1.0] + [high] * 7)
    mid = means[7] / UA + 0.5
    reach = min(7 * low + 0.5, 7 * high + 0.5)
    assert trim.span_pct(means) == pytest.approx(reach / mid * 100)


def test_step_keeps_place_and_sign():
    steps = [1.0] * 15
    steps[3], steps[11] = 2.0, -0.5
    means = means_from_steps(steps)
    mid = trim.mid_current(means)
    found = trim.step_pct(means)
    assert found[3] == pytest.approx(2 * UA / mid * 100)
    assert found[11] == pytest.approx(-0.5 * UA / mid * 100)
    assert found.argmax() == 3 and found.argmin() == 11


@pytest.mark.parametrize("bad", [np.ones(15), np.ones(17), np.r_[np.ones(15), np.nan], [], "garbled"])
def test_span_and_step_garbled(bad):
    with pytest.raises(MeasureError):
        trim.span_pct(bad)
    with pytest.raises(MeasureError):
        trim.step_pct(bad)


@pytest.mark.parametrize("bad", [np.nan, "garbled", [1.0, 2.0], []])
def test_reach_garbled(bad):
    with pytest.raises(MeasureError):
        trim.reach_pct(bad, 58 * UA)
    with pytest.raises(MeasureError):
        trim.reach_pct(42 * UA, bad)


def test_reach_of_a_centred_range():
    assert trim.reach_pct(42 * UA, 58 * UA) == pytest.approx(16.0)


@pytest.mark.parametrize("low, high, reach", [(46, 51, 2.0), (49, 54, 2.0), (51, 58, -2.0), (40, 49, -2.0)])
def test_reach_takes_the_shorter_end(low, high, reach):
    assert trim.reach_pct(low * UA, high * UA) == pytest.approx(reach)
    # the ends the other way round are no range at all
    assert trim.reach_pct(high * UA, low * UA) < -2.0


# Branch error and drift

def test_branch_error_sign():
    assert trim.branch_error_pct([51 * UA, 49 * UA]) == pytest.approx([2.0, -2.0])


@pytest.mark.parametrize("bad", [[], [np.nan], "garbled"])
def test_branch_error_garbled(bad):
    with pytest.raises(MeasureError):
        trim.branch_error_pct(bad)


def test_error_extremes_over_sweeps():
    first = np.array([[50, 52, 50, 50], [49, 50, 50, 50]]) * UA
    second = np.array([[51, 50, 48, 50], [50, 50, 50, 50]]) * UA
    for sweeps in ([first, second], [second, first]):
        highest, lowest = trim.error_extremes(sweeps)
        assert highest == pytest.approx([2, 4, 0, 0])
        assert lowest == pytest.approx([-2, 0, -4, 0])


TEMPERATURES = np.arange(-20.0, 86.0, 5.0)


def linear(ppm):
    return trim.TAIL * (1 + ppm * 1e-6 * (TEMPERATURES - 27))


def test_drift_box_method():
    # the box mean sits at 32.5 C, not at 27 C
    currents = np.column_stack([linear(100), linear(-50)])
    expected = [100 / (1 + 100 * 1e-6 * 5.5), 50 / (1 - 50 * 1e-6 * 5.5)]
    assert trim.drift_ppm(TEMPERATURES, currents) == pytest.approx(expected, rel=1e-9)
    assert trim.drift_ppm(TEMPERATURES[::-1], currents[::-1]) == pytest.approx(expected, rel=1e-9)


def test_drift_of_a_bowed_curve():
    currents = trim.TAIL * (1 + 1e-6 * (TEMPERATURES - 32.5) ** 2)
    box = (currents.max() - currents.min()) / (currents.mean() * 105) * 1e6
    assert trim.drift_ppm(TEMPERATURES, currents[:, None]) == pytest.approx([box])
    assert box == pytest.approx(52.5**2 / 105, rel=1e-2)


@pytest.mark.parametrize("cut", [slice(1, None), slice(None, -1)])
def test_drift_needs_the_whole_range(cut):
    with pytest.raises(MeasureError, match="spans"):
        trim.drift_ppm(TEMPERATURES[cut], linear(100)[cut, None])


@pytest.mark.parametrize("temperatures, currents", [
    (TEMPERATURES, linear(100)[:-1, None]),
    (TEMPERATURES, np.r_[linear(100)[:-1], np.nan][:, None]),
    ([], []),
    ("garbled", linear(100)),
])
def test_drift_garbled(temperatures, currents):
    with pytest.raises(MeasureError):
        trim.drift_ppm(temperatures, currents)


def test_worst_drift_per_branch():
    first = np.column_stack([linear(100), linear(20)])
    second = np.column_stack([linear(30), linear(-80)])
    for sweeps in ([first, second], [second, first]):
        worst = trim.worst_drift_ppm(TEMPERATURES, sweeps)
        assert worst == pytest.approx(trim.drift_ppm(TEMPERATURES, np.column_stack([linear(100), linear(-80)])))


# Window mean

def test_window_mean_of_a_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0, 10.0])
    values = np.column_stack([time, 2 * time])
    assert trim.window_mean(time, values, 2.0, 6.0) == pytest.approx([4.0, 8.0])


def test_window_mean_of_a_step():
    time = np.array([0.0, 5.0, 5.0, 10.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert trim.window_mean(time, values, 4.0, 9.0) == pytest.approx(0.8)


@pytest.mark.parametrize("start, stop", [(-1.0, 5.0), (5.0, 11.0), (6.0, 5.0)])
def test_window_outside_the_run(start, stop):
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError):
        trim.window_mean(time, time, start, stop)


def test_window_garbled():
    with pytest.raises(MeasureError):
        trim.window_mean([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 0.0, 1.0)
    with pytest.raises(MeasureError):
        trim.window_mean([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], 0.0, 1.0)


# Fixture on a linear stand-in of the top cell

def stand_in(code, supply=1.62, temperature=40.0, hold=0.85):
    """Tails of tests/cases/trim_top.spice, solved with the 50 ohm drop."""
    base = (40 + 0.5 * np.arange(4) + code) * UA * supply / 1.8 * (1 + 1e-3 * (temperature - 27))
    return base * (1 + 0.02 * (hold - 0.85)) / (1 + base * 0.02 * 50)


@pytest.fixture
def fixture(tmp_path):
    made = trim.Fixture(CASES / "trim_header.spice", CASES / "trim_leaves.spice", CASES / "trim_top.spice",
                        supply=1.62, temperature=40.0, ramp=10e-6, log=tmp_path / "fixture.log")
    yield made
    made.close()


def test_fixture_tails(fixture):
    assert fixture.tails() == pytest.approx(stand_in(0), rel=1e-9)
    for code in (1, 2, 4, 8, 13):
        assert fixture.tails(code=code) == pytest.approx(stand_in(code), rel=1e-9)
    assert fixture.tails(supply=1.8, temperature=27, hold=1.2) == pytest.approx(stand_in(13, 1.8, 27, 1.2), rel=1e-9)


def test_fixture_chooses_code(fixture):
    fixture.set(supply=1.8, temperature=27)
    # sums: 163 uA plus 4 uA a code, so code 9 is the last under 202.15 uA
    assert trim.choose_code(fixture.total) == 9


def test_fixture_temperature_sweep(fixture):
    fixture.set(code=9, hold=0.5)
    temperatures, currents = fixture.sweep_temperature()
    assert temperatures == pytest.approx(TEMPERATURES)
    expected = np.array([stand_in(9, temperature=temperature, hold=0.5) for temperature in TEMPERATURES])
    assert currents == pytest.approx(expected, rel=1e-9)
    # the sweep leaves the header's temperature in place
    assert fixture.tails() == pytest.approx(stand_in(9, hold=0.5), rel=1e-9)


def test_fixture_temperature_sweep_off_its_last_point_is_solved_point_by_point(fixture, monkeypatch):
    from contextlib import contextmanager

    @contextmanager
    def elsewhere():
        # the continued sweep lands on another state: here, another supply
        fixture.session.alter("vsupply", dc=1.7)
        yield
        fixture.session.alter("vsupply", dc=fixture.supply)

    fixture.set(code=9, hold=0.5)
    monkeypatch.setattr(fixture.session, "sweeps_from_last_point", elsewhere)
    temperatures, currents = fixture.sweep_temperature()
    expected = np.array([stand_in(9, temperature=temperature, hold=0.5) for temperature in TEMPERATURES])
    assert currents == pytest.approx(expected, rel=1e-9)
    assert fixture.restarts == 1
    assert fixture.tails() == pytest.approx(stand_in(9, hold=0.5), rel=1e-9)


def test_fixture_temperature_sweep_on_its_last_point_is_kept(fixture):
    fixture.set(code=9, hold=0.5)
    fixture.sweep_temperature()
    assert fixture.restarts == 0


@pytest.mark.parametrize("start, stop, step", [(-20, 85, 10), (27, 27, 1), (85, -20, 7.5)])
def test_fixture_temperature_sweep_needs_whole_steps(fixture, start, stop, step):
    with pytest.raises(MeasureError, match="steps"):
        fixture.sweep_temperature(start, stop, step)
    assert fixture.tails() == pytest.approx(stand_in(0), rel=1e-9)


def test_fixture_power_up(fixture):
    fixture.set(code=4)
    time, currents = fixture.transient(50e-9, 20e-6)
    assert trim.window_mean(time, currents, 15e-6, 20e-6) == pytest.approx(stand_in(4), rel=1e-6)
    # the tails follow the supply ramp from 0 V
    assert currents[0] == pytest.approx(np.zeros(4), abs=1e-12)
    assert trim.window_mean(time, currents, 0, 10e-6) == pytest.approx(stand_in(4) / 2, rel=1e-3)


def test_fixture_rejects_a_wrong_temperature(tmp_path):
    made = trim.Fixture(CASES / "trim_header.spice", CASES / "trim_leaves.spice", CASES / "trim_top.spice",
                        supply=1.62, temperature=27.0)
    with pytest.raises(SpiceError, match="ran at"):
        made.tails()
    made.close()


def test_fixture_rejects_a_wrong_code(fixture):
    with pytest.raises(MeasureError):
        fixture.set(code=16)


def test_fixture_missing_file(tmp_path):
    with pytest.raises(SpiceError):
        trim.Fixture(tmp_path / "nokit.spice", CASES / "trim_leaves.spice", CASES / "trim_top.spice", 1.8, 27.0)


# Benches end to end on the stand-in

# The trim bench starts its operating points by Newton's method from the nodes set at code 8, which
# leaves the stand-in's other codes up to 1.6e-6 off and its temperature sweeps up to 1.5e-5 (the
# whole circuit agrees with points and sweeps from scratch to 5e-10 at ss_cold and ff_hot), and a
# step or the reach, a difference of two codes, magnifies that to about 2e-5.
NEWTON = 1e-4


def run_bench(name, monkeypatch, capsys, tmp_path, **environment):
    settings = {"SIGNOFF_HEADER": CASES / "trim_header.spice", "SIGNOFF_NETLIST": CASES / "trim_leaves.spice",
                "SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "40"} | environment
    for key, value in settings.items():
        if value is None:
            monkeypatch.delenv(key, raising=False)
        else:
            monkeypatch.setenv(key, str(value))
    monkeypatch.setattr(trim, "TOP", CASES / "trim_top.spice")
    runpy.run_path(str(ROOT / "benches" / f"{name}.py"), run_name="__main__")
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        key, value = line.split(" = ")
        figures.setdefault(key, []).append(float(value))
    return figures


def test_trim_bench(monkeypatch, capsys, tmp_path):
    figures = run_bench("trim", monkeypatch, capsys, tmp_path)
    assert figures["code"] == [9]

    # the run at 1.62 V gives the span and steps at its own supply, and the reach at 1.8 V
    nominal = np.array([stand_in(code, 1.8, 27) for code in range(16)]).mean(axis=1)
    at_supply = np.array([stand_in(code, 1.62, 27) for code in range(16)]).mean(axis=1)
    assert figures["reach_pct"] == pytest.approx([trim.reach_pct(nominal[0], nominal[15])], rel=NEWTON)
    assert figures["reach_pct"][0] != pytest.approx(trim.reach_pct(at_supply[0], at_supply[15]), rel=1e-3)
    assert figures["span_pct"] == pytest.approx([trim.span_pct(at_supply)], rel=1e-5)
    steps = trim.step_pct(at_supply)
    assert figures["step_pct"] == pytest.approx([steps.min(), steps.max()], rel=NEWTON)
    assert figures["untrimmed_error_pct"] == pytest.approx(trim.branch_error_pct(stand_in(8, 1.62, 27)), rel=1e-5)
    assert not (tmp_path / "trim_codes.txt").exists()

    hot_high = trim.branch_error_pct(stand_in(9, 1.62, 85, 1.2))
    cold_low = trim.branch_error_pct(stand_in(9, 1.62, -20, 0.5))
    assert figures["branch_error_pct"] == pytest.approx(np.column_stack([hot_high, cold_low]).ravel(), abs=100 * NEWTON)
    assert figures["drift_ppm"] == pytest.approx([1000 / 1.0055] * 4, rel=1e-3)


def test_trim_bench_at_the_nominal_supply(monkeypatch, capsys, tmp_path):
    figures = run_bench("trim", monkeypatch, capsys, tmp_path, SIGNOFF_VDD="1.8")
    nominal = np.array([stand_in(code, 1.8, 27) for code in range(16)]).mean(axis=1)
    assert figures["code"] == [9]
    assert figures["span_pct"] == pytest.approx([trim.span_pct(nominal)], rel=1e-5)
    assert trim.span_pct(nominal) == pytest.approx(7.5 / 48.25 * 100, rel=1e-3)
    assert figures["reach_pct"] == pytest.approx([trim.reach_pct(nominal[0], nominal[15])], rel=NEWTON)
    codes = np.loadtxt(tmp_path / "trim_codes.txt", skiprows=1)
    assert list(codes[:, 1]) == [1.0 if code == 9 else 0.0 for code in range(16)]
    assert codes[:, 2:].mean(axis=1) == pytest.approx(nominal, rel=NEWTON)


TAILS = """
import runpy, sys
from pathlib import Path
sys.path.insert(0, {root!r})
from reuref import trim
trim.TOP = Path({top!r})
runpy.run_path({bench!r}, run_name="__main__")
"""


def test_tails_bench(tmp_path):
    # The bench runs d_cosim, so it gets a plain process of its own, as in sign-off. Inside
    # pytest's process d_cosim lost the logic's last output event (done) in about 3% of runs.
    script = TAILS.format(root=str(ROOT), top=str(CASES / "trim_top.spice"), bench=str(ROOT / "benches/tails.py"))
    environment = os.environ | {"SIGNOFF_HEADER": str(CASES / "trim_header.spice"), "SIGNOFF_NETLIST": str(CASES / "trim_leaves.spice"),
                                "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "40"}
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        key, value = line.split(" = ")
        figures.setdefault(key, []).append(float(value))
    assert figures["code"] == [9]
    assert figures["tail_error_pct"] == pytest.approx(trim.branch_error_pct(stand_in(9, 1.62, 40)), rel=1e-5)
    assert figures["tail_settle_pct"] == pytest.approx([0] * 4, abs=1e-6)


@pytest.mark.parametrize("name", ["trim", "tails"])
@pytest.mark.parametrize("environment", [{"SIGNOFF_HEADER": None}, {"SIGNOFF_VDD": "garbled"},
                                         {"SIGNOFF_NETLIST": "tests/cases/trim_nothere.spice"}])
def test_bench_fails_on_bad_input(name, environment, monkeypatch, capsys, tmp_path):
    with pytest.raises(SystemExit) as exit:
        run_bench(name, monkeypatch, capsys, tmp_path, **environment)
    assert exit.value.code not in (0, None)


# operating points that fell back on a transient

class FallbackSession:
    def __init__(self, fallbacks):
        self.fallbacks = fallbacks


def bare_fixture(fallbacks, restarts=0):
    fixture = object.__new__(trim.Fixture)
    fixture.session, fixture.restarts = FallbackSession(fallbacks), restarts
    return fixture


def test_a_transient_fallback_fails_the_run():
    with pytest.raises(MeasureError, match="2 operating points"):
        bare_fixture(2).check_fallbacks()


def test_no_fallback_passes_and_a_restart_is_a_note(capsys):
    bare_fixture(0).check_fallbacks()
    bare_fixture(0, restarts=1).check_fallbacks()
    assert "1 temperature sweeps" in capsys.readouterr().err

"""Figures of the power-down bench: wake time and overshoot of the tails after PD falls, and leakage in power-down."""

import math
from dataclasses import dataclass

import numpy as np

from reuref import figures
from reuref.figures import FigureError

# a tail has arrived once it stays within 1% of its final value
TOLERANCE = 0.01

# PD lengths of the bench, in the order they are applied after the power-up case
PULSES = 6

# A rise is counted when a tail goes from under the first share of its final value to over the
# second, so a tail that dips briefly and recovers, or a small bump before the release, is not one.
RISE_FROM = 0.10
RISE_TO = 0.25

# entry into power-down: each tail's peak this long after PD rises, against its mean over as long before
ENTRY_WINDOW = 1e-6

# held node in the leakage windows, V
HELD = {"leak_low": 0.5, "leak_high": 1.2}
HELD_TOLERANCE = 1e-3

# A wake window ends this long before the next PD pulse rises, so that the pulse's own edge is
# never read as the end of the wake.
EDGE_GUARD = 10e-9
FINAL_WINDOW = 5e-6
TAILS = [f"i(vhold{branch})" for branch in range(4)]


@dataclass
class Case:
    label: str
    pd_from: float
    fall: float
    end: float


def _check_final(final):
    if not (math.isfinite(final) and final >= figures.STARTED_CURRENT):
        raise FigureError(f"final current {final:g} A, so the tail did not start")


def settle_time(time, current, start, stop, final, tolerance=TOLERANCE):
    """Seconds from start to the last moment before stop that current lies outside final +- tolerance * final.

    A tail still outside the band at stop gives stop - start, the whole window.
    """
    _check_final(final)
    window_time, window_current = figures.window(time, current, start, stop)
    band = tolerance * final
    outside = np.abs(window_current - final) > band
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last == len(window_time) - 1:
        return stop - start

    # crossing of the band edge between the last sample outside and the next one
    edge = final + band if window_current[last] > final else final - band
    step = window_current[last + 1] - window_current[last]
    share = (edge - window_current[last]) / step if step else 0.0
    return float(window_time[last] + share * (window_time[last + 1] - window_time[last]) - start)


def wake_time(time, tails, start, stop, finals, tolerance=TOLERANCE):
    """The latest settle_time over the tails."""
    if len(tails) == 0 or len(tails) != len(finals):
        raise FigureError(f"{len(tails)} tails against {len(finals)} final values")
    return max(settle_time(time, tail, start, stop, final, tolerance) for tail, final in zip(tails, finals))


def overshoot_pct(time, current, start, stop, final):
    """(peak - final) / final x 100 between start and stop, and zero for a tail that never passes final."""
    _check_final(final)
    _, window_current = figures.window(time, current, start, stop)
    return max(0.0, float((np.max(window_current) - final) / final * 100))


def rises(time, current, start, stop, final, low=RISE_FROM, high=RISE_TO):
    """How many times the current rises from under low * final to over high * final between start and stop."""
    _check_final(final)
    if not 0 < low < high < 1:
        raise FigureError(f"a rise needs 0 < {low:g} < {high:g} < 1")
    _, window_current = figures.window(time, current, start, stop)
    count, armed = 0, False
    for value in window_current / final:
        if value < low:
            armed = True
        elif value > high and armed:
            count += 1
            armed = False
    return count


def entry_peak_pct(time, current, rise, final, window=ENTRY_WINDOW):
    """(peak from rise to rise + window - mean over the window before rise) / final x 100.

    The final value stands for the value before, which it equals once a tail has settled, so that a
    tail that was not running reads as a peak rather than a division by nothing. A tail that only
    falls reads zero, not a negative peak.
    """
    _check_final(final)
    level = figures.mean_over(time, current, rise - window, rise)
    _, inside = figures.window(time, current, rise, rise + window)
    return max(0.0, float((np.max(inside) - level) / final * 100))


def lowest_tail(time, tails, start, stop):
    """The most negative current of any tail between start and stop, and the tail that carries it."""
    if len(tails) == 0:
        raise FigureError("no tails")
    lowest = [float(np.min(figures.window(time, tail, start, stop)[1])) for tail in tails]
    branch = int(np.argmin(lowest))
    return lowest[branch], branch


def _length_label(seconds):
    if seconds < 1e-6:
        return f"PD held {seconds * 1e9:.0f} ns"
    return f"PD held {seconds * 1e6:.3g} us"


def read_cases(times):
    """The wake cases from the bench's timeline (fall0, riseN and fallN for N up to PULSES, stop,
    and the two leakage windows).

    The first case is the power-up with PD high, from the start of the run to fall0. Each case's
    window ends just before the next PD pulse rises, the last one at the end of the run.
    """
    names = ["fall0"] + [f"{edge}{pulse}" for pulse in range(1, PULSES + 1) for edge in ("rise", "fall")] + ["stop"]
    windows = [f"leak_{level}_{end}" for level in ("low", "high") for end in ("from", "to")]
    missing = [name for name in names + windows if name not in times]
    if missing:
        raise FigureError(f"the timeline lacks {', '.join(missing)}")
    edges = [times[name] for name in names]
    if not (edges[0] > 0 and all(later > earlier for earlier, later in zip(edges, edges[1:]))):
        raise FigureError(f"the timeline is out of order: {', '.join(f'{name} = {times[name]:g}' for name in names)}")

    cases = [Case("power-up with PD high", 0.0, times["fall0"], times["rise1"] - EDGE_GUARD)]
    for pulse in range(1, PULSES + 1):
        rise, fall = times[f"rise{pulse}"], times[f"fall{pulse}"]
        end = times[f"rise{pulse + 1}"] - EDGE_GUARD if pulse < PULSES else times["stop"]
        cases.append(Case(_length_label(fall - rise), rise, fall, end))
    return cases


def check_pd(time, pd, vdd, cases):
    """Fail unless the PD pin is high halfway through every power-down and low halfway through every wake."""
    for case in cases:
        high = (case.pd_from + case.fall) / 2
        low = (case.fall + case.end) / 2
        if not figures.value_at(time, pd, high) > 0.5 * figures.value_at(time, vdd, high):
            raise FigureError(f"PD is not high at {high:g} s, in power-down before the wake after {case.label}")
        if not figures.value_at(time, pd, low) < 0.5 * figures.value_at(time, vdd, low):
            raise FigureError(f"PD is not low at {low:g} s, in the wake after {case.label}")


def check_held(time, held, times):
    """Fail unless the held node sits at its voltage through each leakage window."""
    for window, volts in HELD.items():
        window_time, window_held = figures.window(time, held, times[f"{window}_from"], times[f"{window}_to"])
        if np.max(np.abs(window_held - volts)) > HELD_TOLERANCE:
            raise FigureError(f"the tails' node is at {window_held.min():g} to {window_held.max():g} V in the "
                              f"{window} window, not {volts:g} V")


def analyse(table, times):
    """Every figure of the bench as (name, value, note), and the cases they were read in."""
    time = figures.column(table, "time")
    tails = [-figures.column(table, name) for name in TAILS]
    cases = read_cases(times)
    if abs(time[-1] - times["stop"]) > 1e-3 * times["stop"]:
        raise FigureError(f"the run ends at {time[-1]:g} s, the timeline at {times['stop']:g} s")
    check_pd(time, figures.column(table, "v(pd)"), figures.column(table, "v(vdd)"), cases)
    check_held(time, figures.column(table, "v(held)"), times)

    # final values at the end of the run, well after the last wake
    finals = [figures.mean_over(time, tail, time[-1] - FINAL_WINDOW, time[-1]) for tail in tails]
    for final in finals:
        _check_final(final)

    results = []
    for case in cases:
        seconds = wake_time(time, tails, case.fall, case.end, finals)
        results.append(("wake_us", seconds * 1e6, f"after {case.label}"))
    for case in cases:
        for branch, (tail, final) in enumerate(zip(tails, finals)):
            results.append(("wake_overshoot_pct", overshoot_pct(time, tail, case.fall, case.end, final),
                            f"tail {branch}, after {case.label}"))
    for case in cases:
        count = max(rises(time, tail, case.fall, case.end, final) for tail, final in zip(tails, finals))
        results.append(("wake_rises", count, f"after {case.label}"))

    # entry into each power-down, and the most negative tail after each wake, where a sinking tail is positive
    for case in cases[1:]:
        for branch, (tail, final) in enumerate(zip(tails, finals)):
            results.append(("pd_entry_peak_pct", entry_peak_pct(time, tail, case.pd_from, final),
                            f"tail {branch}, entering {case.label}"))
    for case in cases:
        current, branch = lowest_tail(time, tails, case.fall, case.end)
        results.append(("wake_lowest_tail_ua", current * 1e6, f"tail {branch}, after {case.label}"))

    # power-down: supply current and tail leakage, the outputs included in the supply current
    longest = cases[-1]
    for window in ("leak_low", "leak_high"):
        if not longest.pd_from < times[f"{window}_from"] < times[f"{window}_to"] < longest.fall:
            raise FigureError(f"the {window} window lies outside the last power-down ({longest.label})")
    supply = figures.mean_over(time, -figures.column(table, "i(vsupply)"), times["leak_high_from"], times["leak_high_to"])
    leak_high = [figures.mean_over(time, tail, times["leak_high_from"], times["leak_high_to"]) for tail in tails]
    leak_low = [figures.mean_over(time, tail, times["leak_low_from"], times["leak_low_to"]) for tail in tails]
    results.append(("pd_current_ua", abs(supply + sum(leak_high)) * 1e6, "outputs at 1.2 V"))
    for volts, leaks in (("0.5", leak_low), ("1.2", leak_high)):
        for branch, leak in enumerate(leaks):
            results.append(("pd_tail_leakage_na", abs(leak) * 1e9, f"tail {branch} at {volts} V"))
    return results, cases


def curve(table, case, before=1e-6, after=10e-6, edge="fall"):
    """Columns time from one of PD's edges (fall or rise), PD and the four tails, around one case."""
    if edge not in ("fall", "rise"):
        raise FigureError(f"no PD edge {edge!r}")
    time = figures.column(table, "time")
    zero = case.fall if edge == "fall" else case.pd_from
    stop = min(zero + after, case.end if edge == "fall" else case.fall)
    shown = (time >= zero - before) & (time <= stop)
    if np.count_nonzero(shown) < 2:
        raise FigureError(f"no samples around PD's {edge} in the case {case.label}")
    columns = [time - zero, figures.column(table, "v(pd)")] + [-figures.column(table, name) for name in TAILS]
    return np.column_stack(columns)[shown]

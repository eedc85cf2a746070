"""Figures of the reuref benches, from the tables that their decks write with wrdata."""

import itertools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from reuref import trim

# Below this a tail is taken as not started, however flat it is.
STARTED_CURRENT = 25e-6


class FigureError(ValueError):
    pass


def run_post(main, bench):
    """Run a post script's main on $SIGNOFF_DIR, and exit non-zero on a missing or garbled table."""
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (FigureError, OSError) as error:
        sys.exit(f"{bench} bench failed: {error}")


# Reading ngspice output

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name.

    A complex vector takes two adjacent columns of the same name (real, imaginary) and comes
    back as one complex column.
    """
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise FigureError(f"{path}: no data rows")

    header, rows = lines[0], lines[1:]
    names, spans = [], []
    index = 0
    while index < len(header):
        width = 2 if index + 1 < len(header) and header[index + 1] == header[index] else 1
        if header[index] in names:
            raise FigureError(f"{path}: the vector {header[index]} appears twice")
        names.append(header[index])
        spans.append((index, width))
        index += width

    values = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise FigureError(f"{path}:{number}: {len(row)} fields, the header has {len(header)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number in '{' '.join(row)}'") from None
    values = np.array(values)
    if not np.all(np.isfinite(values)):
        raise FigureError(f"{path}: holds nan or inf")

    table = {}
    for name, (index, width) in zip(names, spans):
        column = values[:, index]
        table[name] = column + 1j * values[:, index + 1] if width == 2 else column
    return table


def column(table, name):
    try:
        return table[name]
    except KeyError:
        raise FigureError(f"no vector {name} among {', '.join(table)}") from None


ASSIGNMENT = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_assignments(path):
    """The lines 'name = value' that ngspice's print writes for vectors of length one."""
    path = Path(path)
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = ASSIGNMENT.match(line)
        if not match:
            raise FigureError(f"{path}:{number}: not 'name = value': {line.strip()}")
        try:
            value = float(match[2])
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number}: {line.strip()}")
        found[match[1]] = value
    if not found:
        raise FigureError(f"{path}: empty")
    return found


# Trim code chosen inside a deck

SEARCH = {"v(temperature)": 27.0, "v(vdd)": 1.8, "v(hold0)": 0.85, "v(hold1)": 0.85, "v(hold2)": 0.85, "v(hold3)": 0.85}


def single(table, name):
    values = column(table, name)
    if len(values) != 1:
        raise FigureError(f"{name} holds {len(values)} values, not one operating point")
    return float(np.real(values[0]))


def _code(table):
    code = single(table, "v(code_probe)")
    if abs(code - round(code)) > 1e-6 or not 0 <= round(code) < trim.CODES:
        raise FigureError(f"code {code:g} is not one of 0 to {trim.CODES - 1}")
    return round(code)


def searched_code(trials):
    """The code of a deck's trim search, from its trial tables in the order that it ran them.

    The trials must be exactly those that the rule asks for on their own currents. A failed
    operating point leaves the last plot's values, which shows here as a repeated code, a
    wrong temperature or a wrong supply.
    """
    records = []
    for index, table in enumerate(trials):
        for name, wanted in SEARCH.items():
            if abs(single(table, name) - wanted) > 1e-6:
                raise FigureError(f"trial {index} ran with {name} at {single(table, name):g}, not {wanted:g}")
        tails = running([-single(table, f"i(vhold{branch})") for branch in range(trim.BRANCHES)], f"trial {index}")
        records.append((_code(table), tails.sum()))

    visited = []

    def total(trial):
        if len(visited) == len(records) or records[len(visited)][0] != trial:
            found = records[len(visited)][0] if len(visited) < len(records) else "nothing"
            raise FigureError(f"the rule's trial {len(visited)} is code {trial}, and the deck recorded {found}")
        visited.append(trial)
        return records[len(visited) - 1][1]

    code = trim.choose_code(total)
    if len(visited) != len(records):
        raise FigureError(f"the deck recorded {len(records)} trials, and the rule takes {len(visited)}")
    return code


def read_search(folder):
    return searched_code([read_table(Path(folder) / f"trim_trial{index}.txt") for index in range(trim.BITS)])


def check_measured_at(table, code, temperature, supply):
    """An error unless the measuring operating point ran at this code, temperature and supply."""
    if _code(table) != code:
        raise FigureError(f"the deck measured at code {_code(table)}, and its search chose {code}")
    for name, wanted in (("v(temperature)", temperature), ("v(vdd)", supply)):
        if abs(single(table, name) - wanted) > 1e-6:
            raise FigureError(f"the deck measured with {name} at {single(table, name):g}, not {wanted:g}")


def corner_conditions():
    """Temperature and supply of the run, from signoff's environment."""
    try:
        return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise FigureError(f"{error.args[0]} is not set; run the bench through signoff") from None
    except ValueError as error:
        raise FigureError(f"SIGNOFF_TEMP or SIGNOFF_VDD is not a number: {error}") from None


# Waveform windows

def _integral(values, points):
    """Trapezoidal integral; numpy before 2.0 has no trapezoid."""
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def _checked(*arrays):
    arrays = [np.asarray(array) for array in arrays]
    if any(array.size == 0 for array in arrays) or len({array.shape for array in arrays}) != 1:
        raise FigureError("empty or unequal arrays")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FigureError("nan or inf in the data")
    return arrays


def value_at(time, values, when):
    time, values = _checked(time, values)
    if not time[0] <= when <= time[-1]:
        raise FigureError(f"{when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, values))


def window(time, values, start, stop):
    """Samples from start to stop, with the ends interpolated in."""
    time, values = _checked(time, values)
    if np.any(np.diff(time) < 0):
        raise FigureError("time runs backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise FigureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return window_time, window_values


def mean_over(time, values, start, stop):
    """Time average, so that the simulator's uneven steps weigh as they should."""
    window_time, window_values = window(time, values, start, stop)
    return _integral(window_values, window_time) / (stop - start)


# Running state

def running(currents, what="tails"):
    """The tail currents unchanged, or an error when any is under STARTED_CURRENT.

    A circuit stuck at zero reads as well matched, quiet and frugal, so every figure
    taken at an operating point first checks that the tails run.
    """
    currents = np.asarray([float(current) for current in np.ravel(currents)])
    if currents.size == 0 or not np.all(np.isfinite(currents)):
        raise FigureError(f"{what}: no finite tail currents")
    if np.any(currents < STARTED_CURRENT):
        raise FigureError(f"{what}: a tail is at {currents.min():g} A, under {STARTED_CURRENT:g} A, so the circuit is not running")
    return currents


# Matching

def pair_diff_pct(currents):
    """Worst |Ii - Ij| / ((Ii + Ij) / 2) x 100 over every pair of tails."""
    currents = [float(current) for current in currents]
    if len(currents) < 2 or not all(math.isfinite(current) and current > 0 for current in currents):
        raise FigureError(f"need two or more positive tail currents, got {currents}")
    return max(abs(first - second) / ((first + second) / 2) * 100
               for first, second in itertools.combinations(currents, 2))


# Supply ripple

def ac_ripple_pct(tail_ac, tail_dc, ripple=0.1):
    """Worst |i_tail(f)| x ripple / I_tail over frequency, for an AC run with 1 V on the supply."""
    (tail_ac,) = _checked(tail_ac)
    if not tail_dc > 0:
        raise FigureError(f"tail current {tail_dc:g} A is not positive")
    return float(np.max(np.abs(tail_ac)) * ripple / tail_dc * 100)


def tran_ripple_pct(time, current, period, settle):
    """Peak deviation of a tail from its mean over the whole periods after settle, as % of that mean."""
    time, current = _checked(time, current)
    periods = math.floor((time[-1] - settle) / period + 1e-9)
    if periods < 1:
        raise FigureError(f"no whole period of {period:g} s after {settle:g} s in a run to {time[-1]:g} s")
    start = time[-1] - periods * period
    window_time, window_current = window(time, current, start, time[-1])
    mean = _integral(window_current, window_time) / (periods * period)
    if not mean > 0:
        raise FigureError(f"mean tail current {mean:g} A is not positive")
    return float(np.max(np.abs(window_current - mean)) / mean * 100)


# Start-up

def settle_error_pct(at_check, final):
    """(I(check) - I(final)) / I(final) x 100, and -100 for a tail that never started."""
    if not (math.isfinite(at_check) and math.isfinite(final)):
        raise FigureError(f"current at check {at_check} A, final {final} A")
    if final < STARTED_CURRENT:
        return -100.0
    return (at_check - final) / final * 100


def overshoot_pct(time, current, final):
    """(peak - final) / final x 100 over the whole run, zero or negative when the tail never passes its final value."""
    time, current = _checked(time, current)
    if not (math.isfinite(final) and final >= STARTED_CURRENT):
        raise FigureError(f"final current {final:g} A, so the tail did not start")
    return float((np.max(current) - final) / final * 100)


# Loop gain

def double_injection(v_driver, v_load, i_driver):
    """Return ratio from a voltage injection and a current injection at one break.

    The voltage run gives the driver-side and load-side voltages for 1 V between them. The current
    run injects 1 A into the load side and gives the current that the driver sends toward the load.
    """
    v_driver, v_load, i_driver = _checked(v_driver, v_load, i_driver)
    voltage_ratio = -v_driver / v_load
    current_ratio = -i_driver / (i_driver + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def unity_crossings(freq, gain):
    """(frequency, phase margin in degrees) where |T| passes 1, interpolated in log frequency."""
    freq, gain = _checked(freq, gain)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise FigureError("frequencies must be positive and rising")
    if np.any(gain == 0):
        raise FigureError("zero loop gain")

    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] > 0 and abs(phase[0]) > 90:
        raise FigureError(f"the loop gain starts at {phase[0]:.0f} deg, so the loop is not negative feedback at {freq[0]:g} Hz")

    found = []
    above = magnitude >= 0
    for index in np.flatnonzero(above[:-1] != above[1:]):
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_freq = np.log(freq[index]) + share * (np.log(freq[index + 1]) - np.log(freq[index]))
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((float(np.exp(log_freq)), float(180 + crossing_phase)))
    return found


def phase_margin(freq, gain):
    """Worst phase margin over the unity crossings; a loop gain that never crosses has none."""
    crossings = unity_crossings(freq, gain)
    if not crossings:
        raise FigureError(f"|T| never crosses 1 between {freq[0]:g} and {freq[-1]:g} Hz")
    return min(margin for _, margin in crossings)


# Noise

def rms_noise(freq, density):
    """sqrt of the integral of density^2 over frequency."""
    freq, density = _checked(freq, density)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise FigureError("need two or more rising frequencies")
    return math.sqrt(_integral(density**2, freq))

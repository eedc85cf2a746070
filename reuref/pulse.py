"""Classes of PD pulses (ignored, taken or neither) and the bisection for the width between ignored and taken."""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from reuref import figures, wake
from reuref.figures import FigureError

# ignored: every tail within 1% of its value before, from PD rising to the end of the run
IGNORED_BAND = 0.01

# taken: every tail under 10% of its value before, one rise each, wake and overshoot within the
# limits of the wake and wake_overshoot rows
TAKEN_FLOOR = 0.10
WAKE_LIMIT = 10e-6
OVERSHOOT_LIMIT = 10.0

# A run lies on the long side of the boundary once any tail fell under half its value before.
LONG_SIDE = 0.5

# The tails must hold within 0.1% over the window that gives their value before.
FLAT = 1e-3

# Every run must start at the operating point found once by the session, within 1 ppm.
START_TOLERANCE = 1e-6

# Crossings of PD at half the supply
PD_SHARE = 0.5
EDGE_FROM = 0.1
EDGE_TO = 0.9

IGNORED = "ignored"
TAKEN = "taken"
NEITHER = "neither"


def _tails(time, tails):
    """time as a rising vector and tails as one column a tail, both finite."""
    try:
        time = np.asarray(time, dtype=float)
        tails = np.asarray(tails, dtype=float)
    except (TypeError, ValueError) as error:
        raise FigureError(f"the run holds something other than numbers: {error}") from None
    if time.ndim != 1 or len(time) < 2:
        raise FigureError(f"time has shape {time.shape}, not two or more points")
    if tails.ndim != 2 or tails.shape[0] != len(time) or tails.shape[1] == 0:
        raise FigureError(f"tails have shape {tails.shape}, not ({len(time)}, tails)")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(tails))):
        raise FigureError("nan or inf in the run")
    if np.any(np.diff(time) < 0):
        raise FigureError("time runs backwards")
    return time, tails


def _befores(before, count):
    try:
        before = np.asarray(before, dtype=float).ravel()
    except (TypeError, ValueError) as error:
        raise FigureError(f"values before are not numbers: {error}") from None
    if len(before) != count:
        raise FigureError(f"{len(before)} values before for {count} tails")
    if not np.all(np.isfinite(before) & (before >= figures.STARTED_CURRENT)):
        raise FigureError(f"values before {before} A: a tail is not running")
    return before


# Value before the pulse

def value_before(time, tails, start, stop, flat=FLAT):
    """Each tail's mean over [start, stop], which must lie before PD rises.

    A tail that moves by more than flat of its mean inside the window fails, so a run that did
    not start from a settled operating point is never judged.
    """
    time, tails = _tails(time, tails)
    means = []
    for branch, tail in enumerate(tails.T):
        mean = figures.mean_over(time, tail, start, stop)
        _, inside = figures.window(time, tail, start, stop)
        if not mean >= figures.STARTED_CURRENT:
            raise FigureError(f"tail {branch} is at {mean:g} A before the pulse, so the circuit is not running")
        moved = float(np.max(np.abs(inside - mean))) / mean
        if moved > flat:
            raise FigureError(f"tail {branch} moved by {moved * 100:.3g}% before the pulse, so the run did not start settled")
        means.append(mean)
    return np.array(means)


def check_start(first, reference, tolerance=START_TOLERANCE):
    """Fail unless a run's first tails equal those of the reference operating point, relative to each."""
    first, reference = (np.asarray(values, dtype=float).ravel() for values in (first, reference))
    if first.shape != reference.shape or first.size == 0 or not np.all(np.isfinite(first)):
        raise FigureError(f"the run starts with tails {first}, against {reference} at the operating point")
    if not np.all(np.abs(reference) >= figures.STARTED_CURRENT):
        raise FigureError(f"tails {reference} A at the operating point: a tail is not running")
    moved = np.abs(first / reference - 1)
    if np.any(moved > tolerance):
        branch = int(np.argmax(moved))
        raise FigureError(f"the run starts with tail {branch} {moved[branch] * 100:.3g}% off the operating point")


# The PD pulse as simulated

@dataclass
class Edges:
    rise: float
    fall: float
    rise_time: float
    fall_time: float

    @property
    def width(self):
        return self.fall - self.rise


def _crossing(time, values, level, index):
    first, second = values[index], values[index + 1]
    return float(time[index] + (level - first) / (second - first) * (time[index + 1] - time[index]))


def _crossings(time, values, level):
    """Times where values pass level, rising and falling, interpolated."""
    above = values > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    rising = [_crossing(time, values, level, index) for index in changes if above[index + 1]]
    falling = [_crossing(time, values, level, index) for index in changes if not above[index + 1]]
    return rising, falling


def read_pulse(time, pd, high):
    """PD's 50% rising and falling times and its 10-90% edges, for exactly one pulse from 0 to high."""
    if np.ndim(pd) != 1:
        raise FigureError(f"PD has shape {np.shape(pd)}, not one vector")
    time, column = _tails(time, np.reshape(pd, (-1, 1)))
    pd = column[:, 0]
    if not (math.isfinite(high) and high > 0):
        raise FigureError(f"PD's high level {high} V is not positive")
    if pd[0] > EDGE_FROM * high or pd[-1] > EDGE_FROM * high:
        raise FigureError(f"PD is at {pd[0]:g} V at the start and {pd[-1]:g} V at the end, not low")

    found = {}
    for share in (EDGE_FROM, PD_SHARE, EDGE_TO):
        rising, falling = _crossings(time, pd, share * high)
        if len(rising) != 1 or len(falling) != 1:
            raise FigureError(f"PD passes {share * high:g} V rising {len(rising)} times and falling "
                              f"{len(falling)} times, not once each")
        found[share] = (rising[0], falling[0])
    rise, fall = found[PD_SHARE]
    if not rise < fall:
        raise FigureError(f"PD falls at {fall:g} s, before it rises at {rise:g} s")
    return Edges(rise, fall, found[EDGE_TO][0] - found[EDGE_FROM][0], found[EDGE_FROM][1] - found[EDGE_TO][1])


def check_pulse(edges, rise, width, edge, tolerance):
    """Fail unless the pulse read back rises at rise, lasts width between its 50% points and has
    10-90% edges of 0.8 edge, each within tolerance (seconds)."""
    wanted = {"rises at": (edges.rise, rise), "lasts": (edges.width, width),
              "rises in": (edges.rise_time, 0.8 * edge), "falls in": (edges.fall_time, 0.8 * edge)}
    for what, (found, intended) in wanted.items():
        if not abs(found - intended) <= tolerance:
            raise FigureError(f"PD {what} {found * 1e9:.6g} ns, not {intended * 1e9:.6g} ns")


# Classes

@dataclass
class Verdict:
    kind: str
    reasons: list
    deviation_pct: float
    lowest_pct: list
    rises: list
    wake_us: float
    overshoot_pct: float

    @property
    def long_side(self):
        return min(self.lowest_pct) < LONG_SIDE * 100

    def describe(self):
        if self.kind == NEITHER:
            return f"{self.kind}: {', '.join(self.reasons)}"
        return self.kind


def worst_rises(counts):
    """The count furthest from one, the larger on a tie; one when every tail rose once."""
    counts = [int(count) for count in counts]
    if not counts:
        raise FigureError("no rise counts")
    return max(counts, key=lambda count: (abs(count - 1), count))


def judge(time, tails, before, rise, fall, end):
    """The class of one pulse: PD rises (50%) at rise, falls at fall, and the run is read to end.

    tails is one column a tail, before the value of each tail before the pulse.
    """
    time, tails = _tails(time, tails)
    before = _befores(before, tails.shape[1])
    if not time[0] <= rise < fall < end <= time[-1]:
        raise FigureError(f"PD from {rise:.9g} to {fall:.9g} s and a run read to {end:.9g} s do not fit "
                          f"the run from {time[0]:.9g} to {time[-1]:.9g} s")

    shares = []
    for tail, value in zip(tails.T, before):
        _, inside = figures.window(time, tail, rise, end)
        shares.append(inside / value)
    deviation = max(float(np.max(np.abs(share - 1))) for share in shares)
    lowest = [float(np.min(share)) for share in shares]
    counts = [wake.rises(time, tail, rise, end, value) for tail, value in zip(tails.T, before)]
    wake_time = wake.wake_time(time, list(tails.T), fall, end, list(before))
    overshoot = max(wake.overshoot_pct(time, tail, fall, end, value) for tail, value in zip(tails.T, before))

    reasons = []
    if max(lowest) >= TAKEN_FLOOR:
        reasons.append(f"fell to {max(lowest) * 100:.3g}%, not under {TAKEN_FLOOR * 100:.0f}%")
    else:
        worst = worst_rises(counts)
        if worst != 1:
            reasons.append(f"{worst} rises")
    if wake_time > WAKE_LIMIT:
        reasons.append(f"wake {wake_time * 1e6:.3g} us")
    if overshoot > OVERSHOOT_LIMIT:
        reasons.append(f"overshoot {overshoot:.3g}%")

    if deviation <= IGNORED_BAND:
        kind, reasons = IGNORED, []
    elif not reasons:
        kind = TAKEN
    else:
        kind = NEITHER
    return Verdict(kind, reasons, deviation * 100, [share * 100 for share in lowest], counts,
                   wake_time * 1e6, overshoot)


def falls_past_half(time, tails, before, rise, end):
    """Whether any tail falls under LONG_SIDE of its value before between rise and end, the side of a
    pulse that the bisection reads from a short run."""
    time, tails = _tails(time, tails)
    before = _befores(before, tails.shape[1])
    if not time[0] <= rise < end <= time[-1]:
        raise FigureError(f"a run from {time[0]:.9g} to {time[-1]:.9g} s does not hold {rise:.9g} to {end:.9g} s")
    return any(float(np.min(figures.window(time, tail, rise, end)[1])) < LONG_SIDE * value
               for tail, value in zip(tails.T, before))


# Widths of the full scan

def scan_widths():
    """0.5 to 60 ns in 0.5 ns steps, then ten widths a decade up to 1 us, in ns."""
    fine = [step * 0.5 for step in range(1, 121)]
    coarse = [round(10 ** (step / 10), 1) for step in range(18, 31)]
    return fine + coarse


# Bisection

def kick_peak(time, kick, isum, high, after=1e-6):
    """The highest ISUM from the kick's first rise over half of high to after its last fall under it.

    A run in which the kick never rises fails, because its peak cannot be read.
    """
    time, kick, isum = (np.asarray(values, dtype=float) for values in (time, kick, isum))
    if not (time.ndim == 1 and kick.shape == time.shape == isum.shape and len(time) > 1
            and np.all(np.isfinite(kick)) and np.all(np.isfinite(isum)) and np.all(np.diff(time) > 0)):
        raise FigureError("the kick and ISUM must be finite columns against a rising time")
    armed = np.flatnonzero(kick > high / 2)
    if len(armed) == 0:
        raise FigureError(f"the kick never rose over {high / 2:g} V")
    start, stop = time[armed[0]], min(time[armed[-1]] + after, time[-1])
    return float(np.max(isum[(time >= start) & (time <= stop)]))


def bracket(long_side, widths, lowest):
    """The widest of widths on the short side and the narrowest on the long side, as a bracket.

    Every width on the short side must be narrower than every one on the long side. When none of
    widths lies on the short side, lowest (narrower than all of them) must, and it is the short end.
    """
    widths = sorted(widths)
    if not widths or not (math.isfinite(lowest) and 0 < lowest < widths[0]):
        raise FigureError(f"widths {widths} and lowest {lowest:g} give no bracket")
    sides = [long_side(width) for width in widths]
    longs = [width for width, side in zip(widths, sides) if side]
    shorts = [width for width, side in zip(widths, sides) if not side]
    if not longs:
        raise FigureError(f"every width up to {widths[-1]:g} lies on the short side")
    if shorts and max(shorts) > min(longs):
        raise FigureError(f"{max(shorts):g} lies on the short side but the narrower {min(longs):g} on the long side")
    if not shorts:
        if long_side(lowest):
            raise FigureError(f"every width from {lowest:g} up lies on the long side")
        return lowest, min(longs)
    return max(shorts), min(longs)


def bisect(long_side, short, long, resolution):
    """The middle of the last bracket, once it is narrower than resolution.

    long_side(width) tells whether a pulse of that width lies on the long side. The ends of the
    first bracket must lie on opposite sides.
    """
    if not (math.isfinite(short) and math.isfinite(long) and 0 < short < long and resolution > 0):
        raise FigureError(f"bracket {short:g} to {long:g} with resolution {resolution:g} is not a bracket")
    if long_side(short):
        raise FigureError(f"the bracket's short end {short:g} already lies on the long side")
    if not long_side(long):
        raise FigureError(f"the bracket's long end {long:g} still lies on the short side")
    while long - short >= resolution:
        middle = (short + long) / 2
        if long_side(middle):
            long = middle
        else:
            short = middle
    return (short + long) / 2


# Records of the runs, one row a pulse

COLUMNS = ["corner", "code", "width_ns", "class", "deviation_pct", "lowest_pct", "rises", "wake_us",
           "overshoot_pct", "reason"]
NUMBERS = ["width_ns", "deviation_pct", "lowest_pct", "wake_us", "overshoot_pct"]


def record(corner, code, width_ns, verdict):
    """One row: the worst tail of each figure, that is the highest lowest share and the rise count furthest from one."""
    return {"corner": corner, "code": int(code), "width_ns": float(width_ns), "class": verdict.kind,
            "deviation_pct": verdict.deviation_pct, "lowest_pct": max(verdict.lowest_pct),
            "rises": worst_rises(verdict.rises), "wake_us": verdict.wake_us,
            "overshoot_pct": verdict.overshoot_pct, "reason": ", ".join(verdict.reasons)}


def write_runs(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{row[name]:.6g}" if name in NUMBERS else row[name] for name in COLUMNS})


def read_runs(path):
    """The rows that write_runs wrote, with every field checked."""
    path = Path(path)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise FigureError(f"{path}: the header is {reader.fieldnames}, not {COLUMNS}")
        rows = []
        for number, row in enumerate(reader, start=2):
            if None in row or any(value is None for value in row.values()):
                raise FigureError(f"{path}:{number}: not {len(COLUMNS)} fields")
            try:
                for name in NUMBERS:
                    row[name] = float(row[name])
                    if not math.isfinite(row[name]):
                        raise ValueError(row[name])
                row["code"], row["rises"] = int(row["code"]), int(row["rises"])
            except ValueError as error:
                raise FigureError(f"{path}:{number}: not a number: {error}") from None
            if row["class"] not in (IGNORED, TAKEN, NEITHER):
                raise FigureError(f"{path}:{number}: class {row['class']!r}")
            if (row["class"] == NEITHER) != bool(row["reason"]):
                raise FigureError(f"{path}:{number}: a {row['class']} pulse with reason {row['reason']!r}")
            if not row["corner"] or row["width_ns"] <= 0:
                raise FigureError(f"{path}:{number}: corner {row['corner']!r}, width {row['width_ns']:g} ns")
            rows.append(row)
    if not rows:
        raise FigureError(f"{path}: no runs")
    return rows

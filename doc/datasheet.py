"""Datasheet curves and table of electrical characteristics of reuref, from sign-off run folders."""

import argparse
import csv
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np
from PIL import Image, PngImagePlugin

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from reuref import figures

GENERATOR = "doc/datasheet.py"
TAIL = 50e-6
BRANCHES = 4
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "#222222", "ss_cold": "#1f5fbf", "ff_hot": "#c8321e"}
TAILS = [f"tail{branch}" for branch in range(BRANCHES)]
NUMBERS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven"}

# Fixed look, so that a rerun on the same data gives the same picture.
STYLE = {
    "figure.figsize": (6.0, 4.0),
    "figure.dpi": 100,
    "savefig.dpi": 100,
    "font.family": "DejaVu Sans",
    "font.size": 8.5,
    "axes.grid": True,
    "grid.color": "#d0d0d0",
    "grid.linewidth": 0.5,
    "lines.linewidth": 1.2,
    "legend.fontsize": 7.5,
    "legend.frameon": False,
}


class DatasheetError(ValueError):
    pass


# Configuration

def read_config(path):
    """The [[corner]] and [[spec]] entries of a configuration and of the files that it includes."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners, rows = {}, {}
    for included in [config.get("include")] if isinstance(config.get("include"), str) else config.get("include", []):
        more_corners, more_rows = read_config(ROOT / included)
        corners.update(more_corners)
        rows.update(more_rows)
    for corner in config.get("corner", []):
        corners[corner["name"]] = corner
    for row in config.get("spec", []):
        rows[row["name"]] = row
    return corners, rows


# Run folders

@dataclass
class Case:
    """One run of a bench: a corner, its conditions and a mismatch sample, in its own folder."""
    corner: str
    at: dict
    sample: int | None
    folder: Path


def parse_case(name, corners):
    """Corner, conditions and sample from a run folder's name, such as ss_cold_vdd_1.62 or tt_code_15_sample_3."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            break
    else:
        raise DatasheetError(f"run folder {name} starts with no known corner ({', '.join(corners)})")
    tokens = name[len(corner) + 1:].split("_") if name != corner else []
    if len(tokens) % 2:
        raise DatasheetError(f"run folder {name}: conditions are not name and value pairs")
    at, sample = {}, None
    for key, value in zip(tokens[::2], tokens[1::2]):
        try:
            parsed = float(value)
        except ValueError:
            raise DatasheetError(f"run folder {name}: {key} is {value}, not a number") from None
        if key == "sample":
            sample = int(parsed)
        else:
            at[key] = parsed
    return corner, at, sample


@dataclass
class Value:
    row: str
    corner: str
    where: str
    value: float
    unit: str
    sample: bool


@dataclass
class Run:
    path: Path
    letter: str
    note: str = ""
    values: list = field(default_factory=list)
    statuses: dict = field(default_factory=dict)
    views: dict = field(default_factory=dict)

    @property
    def name(self):
        try:
            return str(self.path.resolve().relative_to(ROOT))
        except ValueError:
            return str(self.path)

    @property
    def kind(self):
        return "signoff run" if (self.path / "report.json").is_file() else "signoff sim"

    def view(self):
        """Which blocks were simulated from their extracted layout, in words."""
        extracted = sorted(cell for cell, view in self.views.items() if view == "extracted")
        schematic = sorted(cell for cell, view in self.views.items() if view == "schematic")
        if not extracted:
            return "every block schematic"
        if not schematic:
            return "every block extracted from layout"
        others = NUMBERS.get(len(schematic), str(len(schematic)))
        return f"{' and '.join(extracted)} extracted from layout, the other {others} blocks schematic"

    def describe(self):
        note = f", {self.note}" if self.note else ""
        return f"run {self.letter}: {self.name} ({self.kind}{note}), {self.view()}"

    def cases(self, bench, corners):
        folder = self.path / "spec" / bench
        return [Case(*parse_case(entry.name, corners), entry) for entry in sorted(folder.iterdir()) if entry.is_dir()]


def read_views(run):
    folder = run.path / "netlists"
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing, so the run does not say which blocks are extracted")
    for netlist in sorted(folder.glob("*.spice")):
        if netlist.name.endswith(".schematic.spice"):
            run.views[netlist.name.removesuffix(".schematic.spice")] = "schematic"
        else:
            run.views[netlist.name.removesuffix(".spice")] = "extracted"
    if not run.views:
        raise DatasheetError(f"{folder} holds no netlists")


def read_values(path, corners):
    """The rows of spec/values.csv: row, where, value, unit, netlist."""
    path = Path(path)
    with path.open(newline="") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header is {header}, not row,where,value,unit,netlist")
        values = []
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != 5:
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not 5")
            row, where, text, unit, _ = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value '{text}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value is {text}")
            corner = where.split()[0] if where.split() else ""
            if corner not in corners:
                raise DatasheetError(f"{path}:{number}: '{where}' names no known corner")
            values.append(Value(row, corner, where, value, unit, "sample" in where.split()))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_statuses(path):
    """Limit and status of each row of spec/table.md, by the row's description."""
    path = Path(path)
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit |"):
        raise DatasheetError(f"{path}: not a table of rows with their limits")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    found = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, the header has {len(header)}")
        entry = dict(zip(header, cells))
        found[entry["Row"]] = {"limit": entry["Limit"], "status": entry["Status"]}
    return found


def open_runs(paths, note, corners):
    runs = []
    for index, path in enumerate(paths):
        path = Path(path)
        if not path.is_dir():
            raise DatasheetError(f"run folder {path} is missing")
        run = Run(path, chr(ord("A") + index), note)
        read_views(run)
        run.values = read_values(path / "spec/values.csv", corners)
        run.statuses = read_statuses(path / "spec/table.md")
        runs.append(run)
    return runs


def bench_run(runs, bench):
    holding = [run for run in runs if (run.path / "spec" / bench).is_dir()]
    if len(holding) != 1:
        where = ", ".join(run.name for run in holding) or "none of " + ", ".join(run.name for run in runs)
        raise DatasheetError(f"bench {bench} must be in exactly one run folder, and is in {where}")
    return holding[0]


# Data files

def read_columns(path, names):
    """Named columns of a whitespace table with a header line, each one checked for."""
    table = figures.read_table(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)} among {', '.join(table)}")
    if any(np.iscomplexobj(table[name]) for name in names):
        raise DatasheetError(f"{path}: a column is written twice")
    return [table[name] for name in names]


def corner_cases(run, bench, corners):
    """Cases of a bench without mismatch, by corner; every corner must hold the same conditions."""
    cases = [case for case in run.cases(bench, corners) if case.sample is None]
    by_corner = {corner: [case for case in cases if case.corner == corner] for corner in CORNERS}
    conditions = {corner: sorted(tuple(sorted(case.at.items())) for case in found) for corner, found in by_corner.items()}
    for corner in CORNERS:
        if not by_corner[corner]:
            raise DatasheetError(f"{run.path / 'spec' / bench} has no run at corner {corner}")
        if conditions[corner] != conditions[CORNERS[0]]:
            raise DatasheetError(f"{run.path / 'spec' / bench}: corner {corner} runs {conditions[corner]}, "
                                 f"{CORNERS[0]} runs {conditions[CORNERS[0]]}")
    return by_corner


def read_trim(run, corners):
    supplies = {}
    codes = {}
    for corner, cases in corner_cases(run, "trim", corners).items():
        supply = corners[corner]["vdd"]
        sweeps = []
        for case in cases:
            path = case.folder / "trim_temperature.txt"
            temperature, case_supply, hold, *tails = read_columns(path, ["temperature", "supply", "hold", *TAILS])
            if "vdd" not in case.at or np.any(np.abs(case_supply - case.at["vdd"]) > 1e-9):
                raise DatasheetError(f"{path}: supply column does not match the run's vdd {case.at.get('vdd')}")
            if sorted(set(hold)) != [0.5, 1.2]:
                raise DatasheetError(f"{path}: output held at {sorted(set(hold))} V, not 0.5 and 1.2 V")
            if temperature.min() > -20 + 1e-6 or temperature.max() < 85 - 1e-6:
                raise DatasheetError(f"{path}: sweep spans {temperature.min():g} to {temperature.max():g} C, not -20 to 85 C")
            grid = temperature[hold == 0.5]
            first = grid if not sweeps else sweeps[0][1][sweeps[0][2] == 0.5]
            if not (np.array_equal(grid, temperature[hold == 1.2]) and np.array_equal(grid, first)):
                raise DatasheetError(f"{path}: temperatures differ between sweeps")
            sweeps.append((case.at["vdd"], temperature, hold, np.column_stack(tails)))
        if not any(abs(vdd - supply) < 1e-9 for vdd, *_ in sweeps):
            raise DatasheetError(f"{run.path / 'spec/trim'}: no run at {corner}'s own supply of {supply:g} V")
        supplies[corner] = sweeps

        # every code at 27 C and 1.8 V is in the run at 1.8 V
        nominal = next((case for case in cases if abs(case.at["vdd"] - 1.8) < 1e-9), None)
        if nominal is None:
            raise DatasheetError(f"{run.path / 'spec/trim'}: no run at 1.8 V at {corner}")
        path = nominal.folder / "trim_codes.txt"
        code, chosen, *tails = read_columns(path, ["code", "chosen", *TAILS])
        if not np.array_equal(code, np.arange(16)):
            raise DatasheetError(f"{path}: codes are {code}, not 0 to 15")
        if sorted(chosen) != [0] * 15 + [1]:
            raise DatasheetError(f"{path}: the chosen column must mark exactly one code")
        codes[corner] = (code, int(code[np.argmax(chosen)]), np.column_stack(tails))
    return supplies, codes


def read_psrr(run, corners):
    curves = {}
    for corner, cases in corner_cases(run, "psrr", corners).items():
        if len(cases) != 1:
            raise DatasheetError(f"{run.path / 'spec/psrr'}: {len(cases)} runs at {corner}, not one")
        folder = cases[0].folder
        frequency, *tails = read_columns(folder / "psrr_curve.txt", ["frequency", *TAILS])
        sine_frequency, sine = read_columns(folder / "psrr_sine.txt", ["frequency", "ripple_pct"])
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise DatasheetError(f"{folder / 'psrr_curve.txt'}: frequencies must be positive and rising")
        curves[corner] = (frequency, np.max(tails, axis=0), sine_frequency, sine)
    return curves


def read_startup(run, corners):
    curves = {}
    for corner, cases in corner_cases(run, "startup", corners).items():
        for case in cases:
            ramps = read_columns(case.folder / "startup_runs.txt", ["ramp_start", "ramp_time", "vdd"])
            for index, (start, ramp, supply) in enumerate(zip(*ramps)):
                path = case.folder / f"startup_curve{index}.txt"
                time, vdd, *tails = read_columns(path, ["time", "vdd", *TAILS])
                if not np.all(np.diff(time) > 0):
                    raise DatasheetError(f"{path}: time does not rise")
                check = start + ramp * 1.62 / supply + 50e-6
                if time[-1] < check:
                    raise DatasheetError(f"{path}: ends at {time[-1]:g} s, before the check at {check:g} s")
                curves[corner, case.at.get("code"), ramp] = (time, vdd, np.mean(tails, axis=0), check)
    ramps = sorted({ramp for _, _, ramp in curves})
    if len(ramps) != 2:
        raise DatasheetError(f"{run.path / 'spec/startup'}: ramps {ramps}, not two")
    return curves, ramps


OVERSHOOT = re.compile(r"^overshoot_pct = (\S+)\s+tail \d+, (\S+) us ramp$")


def read_overshoot(run, corners):
    """overshoot_pct from each start-up run's post log, by ramp in us."""
    found = {}
    for corner, cases in corner_cases(run, "startup", corners).items():
        for case in cases:
            path = case.folder / "post.log"
            count = 0
            for line in path.read_text().splitlines():
                match = OVERSHOOT.match(line.strip())
                if match:
                    try:
                        value, ramp = float(match[1]), float(match[2])
                    except ValueError:
                        raise DatasheetError(f"{path}: garbled line '{line.strip()}'") from None
                    found.setdefault(ramp, []).append(Value("overshoot", corner, case.folder.name, value, "%", False))
                    count += 1
            if count != 2 * BRANCHES:
                raise DatasheetError(f"{path}: {count} overshoot_pct lines, not {2 * BRANCHES}")
    return found


def read_noise(run, corners):
    curves = {}
    for corner, cases in corner_cases(run, "noise", corners).items():
        if len(cases) != 1:
            raise DatasheetError(f"{run.path / 'spec/noise'}: {len(cases)} runs at {corner}, not one")
        spectra = []
        for branch in range(BRANCHES):
            path = cases[0].folder / f"noise_spectrum{branch}.txt"
            frequency, density = read_columns(path, ["frequency", "onoise_spectrum"])
            if spectra and not np.array_equal(frequency, spectra[0][0]):
                raise DatasheetError(f"{cases[0].folder}: tail {branch} has other frequencies than tail 0")
            spectra.append((frequency, density))
        frequency = spectra[0][0]
        worst = np.max([density for _, density in spectra], axis=0)
        rms = max(figures.rms_noise(frequency, density) for _, density in spectra)
        curves[corner] = (frequency, worst, rms / TAIL * 100)
    return curves


def read_wake(run, corners):
    """Tails around the entry into the 20 us power-down and around the wake after it, by edge, corner and
    code, with PD."""
    curves = {}
    for corner, cases in corner_cases(run, "wake", corners).items():
        for case in cases:
            for edge, name in (("rise", "wake_entry_curve.txt"), ("fall", "wake_curve.txt")):
                path = case.folder / name
                time, pd, *tails = read_columns(path, ["time", "pd", *TAILS])
                if not np.all(np.diff(time) > 0) or not time[0] < 0 < time[-1]:
                    raise DatasheetError(f"{path}: time must rise through PD's {'rising' if edge == 'rise' else 'falling'} edge at 0")
                curves[edge, corner, case.at.get("code")] = (time, pd, np.mean(tails, axis=0))
    return curves


ADMITTANCE_HOLDS = (0.5, 1.2)


def read_admittance(run, corners):
    """Highest output admittance of the four tails against frequency, by corner and node voltage."""
    curves = {}
    for corner, cases in corner_cases(run, "admittance", corners).items():
        if len(cases) != 1:
            raise DatasheetError(f"{run.path / 'spec/admittance'}: {len(cases)} runs at {corner}, not one")
        path = cases[0].folder / "admittance_curve.txt"
        names = [f"tail{branch}_{hold:g}V" for hold in ADMITTANCE_HOLDS for branch in range(BRANCHES)]
        frequency, *columns = read_columns(path, ["frequency", *names])
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise DatasheetError(f"{path}: frequencies must be positive and rising")
        for index, hold in enumerate(ADMITTANCE_HOLDS):
            curves[corner, hold] = (frequency, np.max(columns[index * BRANCHES:(index + 1) * BRANCHES], axis=0))
    return curves


# Table of electrical characteristics

@dataclass
class Characteristic:
    label: str
    conditions: str
    rows: tuple
    mismatch: tuple = ()
    corners: tuple = CORNERS


CHARACTERISTICS = [
    Characteristic("Tail current error after power-up", "code chosen at 27 C and 1.8 V, then powered up from 0 V",
                   ("function",)),
    Characteristic("Branch current error after trim", "1.62 to 1.98 V, -20 to 85 C, output 0.5 to 1.2 V",
                   ("accuracy",), ("accuracy_mismatch",)),
    Characteristic("Worst difference between two branches",
                   "27 C and 1.8 V, code 8, outputs at 0.5 V, at 1.2 V and alternating",
                   (), ("matching",)),
    Characteristic("Temperature drift", "box method, -20 to 85 C, each branch", ("drift",)),
    Characteristic("Trim span", "below and above I_mid, 27 C, at 1.8 V and each supply", ("trim_span",)),
    Characteristic("Trim step", "adjacent codes, share of I_mid, 27 C", ("trim_step",), ("trim_step_mismatch",)),
    Characteristic("Branch current error before trim", "code 8, 27 C, each supply", ("spread_before_trim",),
                   ("spread_before_trim_mismatch",)),
    Characteristic("Supply ripple on a tail", "100 mV on VDD, 1 kHz to 500 MHz, peak", ("supply_ripple",)),
    Characteristic("Start-up error", "50 us after VDD reaches 1.62 V, ramps of 1 and 100 us", ("startup",)),
    Characteristic("Start-up current left on", "share of I_P, after release", ("startup_release",)),
    Characteristic("Error amplifier phase margin", "codes 0 and 15, -20 and 85 C, 1.62 and 1.98 V", ("phase_margin",)),
    Characteristic("Supply current", "codes 8 and 15, outputs included", ("supply_current",), corners=("tt",)),
    Characteristic("Integrated tail noise", "1 kHz to 100 MHz, rms, share of the tail", ("noise_stretch",)),
    Characteristic("Tail output capacitance", "from the admittance at 1 GHz, node at 0.5 and 1.2 V", ("output_capacitance",)),
    Characteristic("Supply current in power-down", "PD high for 100 us, outputs at 1.2 V, codes 0 and 15", ("pd_current",)),
    Characteristic("Tail in power-down", "node at 0.5 V after 45 us and at 1.2 V after 95 us of power-down",
                   ("pd_tail_leakage",)),
    Characteristic("Wake time", "PD falling to every tail within 1% of its final value, after PD held 50 ns to 100 us "
                   "and after a power-up with PD high, codes 0 and 15", ("wake",)),
    Characteristic("Wake overshoot", "the same cases", ("wake_overshoot",)),
    Characteristic("Rises of a tail in a wake", "from under 10% to over 25% of its final value, the same cases",
                   ("wake_rises",)),
    Characteristic("Lowest tail in a wake", "most negative current of any tail after PD falls, the same cases "
                   "(a sinking tail is positive)", ("wake_lowest_tail",)),
    Characteristic("Tail peak entering power-down", "first microsecond after PD rises, over the value before, "
                   "PD held 15 ns to 100 us, codes 0 and 15", ("pd_entry_peak",)),
    Characteristic("PD pulse boundary", "between ignored and taken pulses, by bisection to 0.25 ns, "
                   "PD edges of 0.2 ns through 1 kOhm, code 0", ("pd_pulse_boundary",)),
    Characteristic("PD pulses neither ignored nor taken", "the boundary, 0.25 ns either side of it, and 1, 5, 20, "
                   "100 ns and 1 us", ("pd_pulse_neither",)),
    Characteristic("ISUM at the kick's peak", "after the shortest PD pulse taken, from the kick's rise to 1 us after it",
                   ("pd_kick_isum",)),
]

# Rows of the run that the table leaves out, each with its reason.
LEFT_OUT = {
    "function_typical": "the same figure as function, at tt alone",
    "drift_stretch": "the same figure as drift, against the stretch limit",
    "trim_reach": "a project row on the reach past the mismatch spread",
    "model_agreement": "the model against the transistors",
    "logic_code": "the trim-search logic's code against the rule's",
    "logic_bench": "the trim-search logic",
    "logic_reset": "the trim-search logic",
    "flow_violations": "the trim-search logic",
    "flow_setup_slack": "the trim-search logic",
    "flow_hold_slack": "the trim-search logic",
}


def spread(corner_values, mismatch_values):
    """Least, typical and greatest value. Typical is the median at tt without mismatch, or of the mismatch run when that is all."""
    values = [value.value for value in corner_values + mismatch_values]
    if not values:
        raise DatasheetError("no values")
    typical = [value.value for value in corner_values if value.corner == "tt"]
    if not typical:
        typical = [value.value for value in mismatch_values if value.corner == "tt"]
    if not typical:
        raise DatasheetError("no value at tt")
    return min(values), float(np.median(typical)), max(values)


def number(value):
    if value is None:
        return ""
    return f"{value:.4g}".replace("e-0", "e-").replace("e+0", "e")


@dataclass
class Line:
    label: str
    conditions: str
    least: float | None
    typical: float | None
    greatest: float | None
    unit: str
    limit: str
    status: str
    runs: str


def characteristic_lines(runs, rows, corners_only, overshoot, startup_run):
    values = [(run, value) for run in runs for value in run.values]
    known = {name for item in CHARACTERISTICS for name in item.rows + item.mismatch} | set(LEFT_OUT)
    unknown = sorted({value.row for _, value in values} - known)
    if unknown:
        raise DatasheetError(f"rows {', '.join(unknown)} are in the run but neither in the datasheet nor left out of it")

    lines = []
    for item in CHARACTERISTICS:
        found, mismatch, used, statuses, limits, units = [], [], set(), [], [], set()
        for name, target, sampled in [(name, found, False) for name in item.rows] + [(name, mismatch, True) for name in item.mismatch]:
            holding = [(run, value) for run, value in values if value.row == name]
            if not holding:
                if sampled and corners_only:
                    continue
                raise DatasheetError(f"row {name} is not in the run's spec/values.csv")
            if len({run.letter for run, _ in holding}) > 1:
                raise DatasheetError(f"row {name} is in more than one run folder")
            for run, value in holding:
                if value.sample != sampled:
                    raise DatasheetError(f"row {name}: '{value.where}' is {'not ' if sampled else ''}a mismatch sample")
                if sampled or value.corner in item.corners:
                    target.append(value)
                    used.add(run.letter)
                    units.add(value.unit)
            run = next(run for run, _ in holding)
            if name not in rows or "about" not in rows[name]:
                raise DatasheetError(f"row {name} has no entry with an 'about' in the configuration")
            about = rows[name]["about"]
            if about not in run.statuses:
                raise DatasheetError(f"{run.path / 'spec/table.md'} has no row '{about}'")
            limits.append(run.statuses[about]["limit"])
            statuses.append(run.statuses[about]["status"])
        for corner in item.corners if item.rows else ():
            if not any(value.corner == corner for value in found):
                raise DatasheetError(f"{item.label}: no value at corner {corner}")
        if not found and not mismatch:
            lines.append(Line(item.label, item.conditions, None, None, None, "", "", "no mismatch samples in this run", ""))
            continue
        if len(units) != 1:
            raise DatasheetError(f"{item.label}: units {sorted(units)}")
        least, typical, greatest = spread(found, mismatch)
        status = "; ".join(dict.fromkeys(statuses))
        if item.mismatch and not mismatch:
            status += "; no mismatch samples in this run"
        lines.append(Line(item.label, item.conditions, least, typical, greatest, units.pop(),
                          "; ".join(dict.fromkeys(limits)), status, ", ".join(sorted(used))))

    for ramp in sorted(overshoot):
        least, typical, greatest = spread(overshoot[ramp], [])
        lines.append(Line(f"Power-up overshoot, {ramp:g} us ramp", "peak over the final value, as for start-up error",
                          least, typical, greatest, "%", "no limit", "reported", startup_run.letter))
    return lines


def table_text(lines, runs, command):
    out = [f".. Generated by {GENERATOR} ({command}). Do not edit by hand.", ""]
    out += [".. list-table:: Electrical characteristics",
            "   :header-rows: 1",
            "   :widths: 24 26 8 8 8 6 16 16 4",
            "",
            "   * - Characteristic",
            "     - Conditions",
            "     - Min",
            "     - Typ",
            "     - Max",
            "     - Unit",
            "     - Limit",
            "     - Status",
            "     - Run"]
    for line in lines:
        out += [f"   * - {line.label}",
                f"     - {line.conditions}",
                f"     - {number(line.least)}",
                f"     - {number(line.typical)}",
                f"     - {number(line.greatest)}",
                f"     - {line.unit}",
                f"     - {line.limit}",
                f"     - {line.status}",
                f"     - {line.runs}"]
    unsampled = any(line.status.endswith("no mismatch samples in this run") for line in lines)
    out += ["",
            "Min and max are taken over the corners tt, ss_cold and ff_hot and over the mismatch run, "
            "and typ is the median at tt without mismatch (of the mismatch run for the branch difference). "
            + ("The runs below have no mismatch samples, so the mismatch rows are left out. " if unsampled else "")
            + "Every figure is from transistors:",
            ""]
    out += [f"- R{run.describe()[1:]}." for run in runs]
    out += ["",
            "signoff's status says \"on the schematic\" for a run in which only some blocks are extracted.",
            ""]
    return "\n".join(out)


# Pictures

def caption(figure, runs):
    text = f"Generated by {GENERATOR} from " + "; ".join(run.describe() for run in runs)
    figure.text(0.01, 0.005, text, fontsize=6, color="#555555", ha="left", va="bottom", wrap=True)


def save(figure, path, runs):
    """Write the figure as a PNG of at most 128 colours, which keeps a picture of long traces small."""
    caption(figure, runs)
    figure.canvas.draw()
    pixels = np.asarray(figure.canvas.buffer_rgba())
    image = Image.fromarray(pixels).convert("RGB").quantize(colors=128, dither=Image.Dither.NONE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", f"Generated by {GENERATOR} from " + "; ".join(run.describe() for run in runs))
    image.save(path, format="PNG", pnginfo=info, optimize=True)
    plt.close(figure)


def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, **options)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.93, bottom=0.2)
    return figure, axes


def plot_temperature(path, supplies, corners, runs):
    figure, axes = new_figure()
    for corner in CORNERS:
        own = corners[corner]["vdd"]
        low = high = None
        for vdd, temperature, hold, currents in supplies[corner]:
            error = (currents - TAIL) / TAIL * 100
            for level in (0.5, 1.2):
                picked = hold == level
                low = error[picked].min(axis=1) if low is None else np.minimum(low, error[picked].min(axis=1))
                high = error[picked].max(axis=1) if high is None else np.maximum(high, error[picked].max(axis=1))
                if abs(vdd - own) < 1e-9:
                    style = "-" if level == 0.5 else "--"
                    label = f"{corner}, {own:g} V, output {level:g} V"
                    axes.plot(temperature[picked], error[picked].mean(axis=1), style, color=COLORS[corner], label=label)
        axes.fill_between(temperature[hold == 0.5], low, high, color=COLORS[corner], alpha=0.12, linewidth=0)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Tail error from 50 uA (%)")
    axes.set_title("Tail after trim against temperature (bands: all supplies, outputs and tails)")
    axes.set_xlim(-20, 85)
    axes.legend(ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.13))
    figure.subplots_adjust(bottom=0.3)
    save(figure, path, runs)


def plot_codes(path, codes, runs):
    figure, axes = new_figure()
    for corner in CORNERS:
        code, chosen, currents = codes[corner]
        mean = currents.mean(axis=1) * 1e6
        axes.plot(code, mean, "o-", markersize=3, color=COLORS[corner], label=f"{corner}, chosen code {chosen}")
        axes.plot([chosen], [mean[chosen]], "o", markersize=8, markerfacecolor="none", color=COLORS[corner])
    axes.axhline(TAIL * 1e6, color="#888888", linewidth=0.8, linestyle=":")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Tail current (uA)")
    axes.set_title("Tail against trim code at 27 C, 1.8 V, output 0.85 V (mean of four tails)")
    axes.set_xticks(range(0, 16))
    axes.legend(loc="upper left")
    save(figure, path, runs)


def plot_ripple(path, curves, runs):
    figure, axes = new_figure()
    for corner in CORNERS:
        frequency, ripple, sine_frequency, sine = curves[corner]
        axes.semilogx(frequency, ripple, color=COLORS[corner], label=f"{corner}, small signal")
        axes.semilogx(sine_frequency, sine, "s", markersize=4, color=COLORS[corner], markerfacecolor="none",
                      label=f"{corner}, 100 mV sine")
    axes.axhline(1.0, color="#888888", linewidth=0.8, linestyle=":")
    axes.set_ylim(0, 1.1)
    axes.set_xlabel("Ripple frequency (Hz)")
    axes.set_ylabel("Peak tail ripple (% of tail)")
    axes.set_title("Tail ripple for 100 mV on VDD, worst of four tails (dotted: limit)")
    axes.legend(ncol=3, loc="center left")
    save(figure, path, runs)


def plot_startup(path, curves, ramps, runs):
    codes = [code for _, code, _ in curves if code is not None]
    highest_code = max(codes) if codes else None
    figure, panels = new_figure(2, 2, sharex="col", gridspec_kw={"height_ratios": [1, 2.5]})
    figure.subplots_adjust(hspace=0.08, wspace=0.25)
    for column, ramp in enumerate(ramps):
        supply_axes, tail_axes = panels[0][column], panels[1][column]
        start, limit = math.inf, 0
        order = sorted(curves, key=lambda key: (CORNERS.index(key[0]), str(key[1])))
        for corner, code, this_ramp in order:
            if this_ramp != ramp:
                continue
            time, vdd, tail, check = curves[corner, code, this_ramp]
            style = "-" if code is None or code == highest_code else "--"
            shown = time <= check
            label = f"{corner}, code {code:g}" if code is not None else corner
            supply_axes.plot(time[shown] * 1e6, vdd[shown], style, color=COLORS[corner], linewidth=0.9)
            tail_axes.plot(time[shown] * 1e6, tail[shown] * 1e6, style, color=COLORS[corner], label=label)
            start = min(start, time[np.argmax(vdd > 0)])
            limit = max(limit, check)
        supply_axes.set_title(f"{ramp * 1e6:g} us supply ramp")
        supply_axes.set_ylabel("VDD (V)")
        tail_axes.set_ylabel("Tail, mean of four (uA)")
        tail_axes.set_xlabel("Time (us)")
        # The overshoot of a fast ramp lasts a few us of the 50 us to the check, so its time axis is logarithmic.
        if ramp < (limit - start) / 10:
            tail_axes.set_xscale("log")
            tail_axes.set_xlim(start * 1e6 * 0.9, limit * 1e6)
            tail_axes.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
        else:
            tail_axes.set_xlim(0, limit * 1e6)
    panels[1][0].legend(ncol=3, loc="upper center", bbox_to_anchor=(1.1, -0.3))
    figure.subplots_adjust(bottom=0.3)
    save(figure, path, runs)


def plot_noise(path, curves, runs):
    figure, axes = new_figure()
    for corner in CORNERS:
        frequency, density, rms_pct = curves[corner]
        axes.loglog(frequency, density * 1e12, color=COLORS[corner], label=f"{corner}, {rms_pct:.3f}% rms")
    axes.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Tail noise (pA/sqrt(Hz))")
    axes.set_title("Tail current noise, highest of four tails (legend: rms, 1 kHz to 100 MHz)")
    axes.legend(loc="lower left")
    save(figure, path, runs)


def plot_wake(path, curves, runs):
    figure, axes = new_figure(2, 2, sharey="row", gridspec_kw={"height_ratios": [1, 2.5], "width_ratios": [1, 2]})
    figure.subplots_adjust(hspace=0.08, wspace=0.06)
    codes = [code for _, _, code in curves if code is not None]
    highest_code = max(codes) if codes else None
    for column, (edge, title, label) in enumerate((("rise", "Entry into power-down", "Time from PD rising (us)"),
                                                    ("fall", "Wake after 20 us of power-down", "Time from PD falling (us)"))):
        pd_axes, tail_axes = axes[0, column], axes[1, column]
        order = sorted((key for key in curves if key[0] == edge), key=lambda key: (CORNERS.index(key[1]), str(key[2])))
        for _, corner, code in order:
            time, pd, tail = curves[edge, corner, code]
            style = "-" if code is None or code == highest_code else "--"
            name = f"{corner}, code {code:g}" if code is not None else corner
            pd_axes.plot(time * 1e6, pd, style, color=COLORS[corner], linewidth=0.9)
            tail_axes.plot(time * 1e6, tail * 1e6, style, color=COLORS[corner], label=name)
        pd_axes.set_title(title)
        pd_axes.tick_params(labelbottom=False)
        tail_axes.set_xlabel(label)
    axes[0, 0].set_ylabel("PD (V)")
    axes[1, 0].set_ylabel("Mean of four tails (uA)")
    axes[1, 1].legend(ncol=3, loc="upper center", bbox_to_anchor=(0.25, -0.3))
    figure.subplots_adjust(bottom=0.3)
    save(figure, path, runs)


def plot_admittance(path, curves, runs):
    figure, axes = new_figure()
    for corner in CORNERS:
        for hold in ADMITTANCE_HOLDS:
            frequency, magnitude = curves[corner, hold]
            style = "-" if hold == ADMITTANCE_HOLDS[0] else "--"
            axes.loglog(frequency, magnitude * 1e6, style, color=COLORS[corner], label=f"{corner}, node at {hold:g} V")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|Y| of a tail (uS)")
    axes.set_title("Output admittance, highest of four tails")
    axes.legend(loc="upper left")
    save(figure, path, runs)


# Main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves and characteristics table from sign-off run folders.")
    parser.add_argument("runs", nargs="*", default=["build/signoff/reuref"],
                        help="run folders of signoff run or signoff sim (default build/signoff/reuref)")
    parser.add_argument("--config", default=str(ROOT / "signoff/reuref.toml"))
    parser.add_argument("--note", default="", help="words on the runs, for example the commit that they ran")
    parser.add_argument("--images", default=str(ROOT / "doc/img"), help="folder for datasheet_*.png")
    parser.add_argument("--table", default=str(ROOT / "doc/datasheet_table.rst"))
    parser.add_argument("--corners-only", action="store_true",
                        help="allow a run without mismatch samples (signoff sim --samples 0)")
    arguments = parser.parse_args(argv)

    try:
        corners, rows = read_config(arguments.config)
        missing = [corner for corner in CORNERS if corner not in corners]
        if missing:
            raise DatasheetError(f"{arguments.config} has no corner {', '.join(missing)}")
        runs = open_runs(arguments.runs, arguments.note, corners)

        # every file is read and checked before anything is drawn
        trim_run, psrr_run, startup_run, noise_run, wake_run, admittance_run = (
            bench_run(runs, bench) for bench in ("trim", "psrr", "startup", "noise", "wake", "admittance"))
        supplies, codes = read_trim(trim_run, corners)
        ripple = read_psrr(psrr_run, corners)
        startup, ramps = read_startup(startup_run, corners)
        overshoot = read_overshoot(startup_run, corners)
        noise = read_noise(noise_run, corners)
        wake = read_wake(wake_run, corners)
        admittance = read_admittance(admittance_run, corners)
        lines = characteristic_lines(runs, rows, arguments.corners_only, overshoot, startup_run)
    except (DatasheetError, figures.FigureError, OSError) as error:
        sys.exit(f"datasheet failed: {error}")

    images = Path(arguments.images)
    images.mkdir(parents=True, exist_ok=True)
    matplotlib.rcdefaults()
    plt.rcParams.update(STYLE)
    plot_temperature(images / "datasheet_temperature.png", supplies, corners, [trim_run])
    plot_codes(images / "datasheet_codes.png", codes, [trim_run])
    plot_ripple(images / "datasheet_ripple.png", ripple, [psrr_run])
    plot_startup(images / "datasheet_startup.png", startup, ramps, [startup_run])
    plot_noise(images / "datasheet_noise.png", noise, [noise_run])
    plot_wake(images / "datasheet_wake.png", wake, [wake_run])
    plot_admittance(images / "datasheet_admittance.png", admittance, [admittance_run])

    command = "python3 " + shlex.join([GENERATOR, *(sys.argv[1:] if argv is None else argv)])
    Path(arguments.table).write_text(table_text(lines, runs, command))


if __name__ == "__main__":
    main()

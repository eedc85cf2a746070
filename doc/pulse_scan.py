"""Writes doc/pulse_scan.rst from a run of make pulse-scan."""

import argparse
import datetime
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from reuref import pulse
from reuref.figures import FigureError

BENCH = "pulse_scan"
CLASSES = (pulse.IGNORED, pulse.TAKEN, pulse.NEITHER)
CORNERS = ("tt", "ss_cold", "ff_hot")
# files whose changes bear on the figures
SOURCES = ["netlist", "layout", "reuref", "benches/pulse.py", "benches/pulse_scan.toml"]


class Scan:
    def __init__(self, corner, code, rows, extracted, cells):
        self.corner, self.code, self.rows = corner, code, rows
        self.extracted, self.cells = extracted, cells


def simulated(path):
    """Cells of a run's netlist, and those of them that were extracted, from its comment lines."""
    cells, extracted = [], []
    for line in Path(path).read_text().splitlines():
        if line.startswith("* reuref_"):
            name = line[2:].split(",")[0].strip()
            cells.append(name)
            if "extracted" in line:
                extracted.append(name)
    if not cells:
        raise FigureError(f"{path} names no cell")
    return cells, extracted


def read_case(folder, widths):
    rows = pulse.read_runs(Path(folder) / "pulse_runs.csv")
    found = [row["width_ns"] for row in rows]
    if found != sorted(widths):
        raise FigureError(f"{folder}: widths {found[:3]}..{found[-3:]} ({len(found)}), not the scan's {len(widths)}")
    keys = {(row["corner"], row["code"]) for row in rows}
    if len(keys) != 1:
        raise FigureError(f"{folder}: runs of {sorted(keys)} in one folder")
    (corner, code), = keys
    cells, extracted = simulated(Path(folder) / "cells.spice")
    return Scan(corner, code, rows, extracted, cells)


def read_scan(run, widths=None):
    """Every case of a scan run, by corner and code. A case without its table fails."""
    widths = pulse.scan_widths() if widths is None else widths
    spec = Path(run) / "spec" / BENCH
    if not spec.is_dir():
        raise FigureError(f"{spec} is missing")
    folders = sorted(folder for folder in spec.iterdir() if folder.is_dir())
    if not folders:
        raise FigureError(f"{spec} holds no runs")
    cases = [read_case(folder, widths) for folder in folders]
    cases.sort(key=lambda case: (CORNERS.index(case.corner) if case.corner in CORNERS else len(CORNERS), case.corner, case.code))
    keys = [(case.corner, case.code) for case in cases]
    if len(set(keys)) != len(keys):
        raise FigureError(f"{spec}: a corner and code appears twice in {keys}")
    if len({(tuple(case.cells), tuple(case.extracted)) for case in cases}) != 1:
        raise FigureError(f"{spec}: the runs simulated different netlists")
    return cases


def ranges(rows, kind):
    """Widths of one class as runs of neighbouring scan widths, for example '0.5 to 2.5, 16'."""
    groups, current = [], []
    for row in sorted(rows, key=lambda row: row["width_ns"]):
        if row["class"] == kind:
            current.append(row["width_ns"])
        elif current:
            groups.append(current)
            current = []
    if current:
        groups.append(current)
    return ", ".join(f"{group[0]:g}" if len(group) == 1 else f"{group[0]:g} to {group[-1]:g}" for group in groups) or "none"


def table(header, rows):
    """A reStructuredText simple table; the last column may run past its rule."""
    columns = list(zip(header, *rows))
    widths = [max(len(str(cell)) for cell in column) for column in columns]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(f"{str(cell):{width}}" for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def git(*arguments):
    result = subprocess.run(["git", "--no-optional-locks", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise FigureError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def provenance(run):
    commit = git("rev-parse", "--short", "HEAD")
    changed = sorted({line[3:] for line in git("status", "--porcelain", "--", *SOURCES).splitlines()})
    stamps = [path.stat().st_mtime for path in (Path(run) / "spec" / BENCH).rglob("pulse_runs.csv")]
    day = datetime.datetime.fromtimestamp(max(stamps)).strftime("%Y-%m-%d")
    return commit, changed, day


def render(cases, run, command, commit, changed, day):
    first = cases[0]
    schematic = [cell for cell in first.cells if cell not in first.extracted]
    tree = f"commit {commit}" + (f" (with local changes in {', '.join(changed)})" if changed else "")
    if first.extracted:
        netlists = (f"The blocks {' and '.join(first.extracted)} were extracted from their layouts (capacitance "
                    f"only), and {', '.join(schematic)} were simulated as schematics")
    else:
        netlists = "Every block was simulated as a schematic"
    covered = ", ".join(f"{case.corner} at code {case.code}" for case in cases)
    widths = pulse.scan_widths()
    fine = [width for width in widths if width <= 60]
    count = sum(row["class"] == pulse.NEITHER for case in cases for row in case.rows)

    summary = [(case.corner, case.code, *(ranges(case.rows, kind) for kind in CLASSES)) for case in cases]
    neither = [(case.corner, case.code, f"{row['width_ns']:g}", row["reason"])
               for case in cases for row in case.rows if row["class"] == pulse.NEITHER]

    text = f"""\
PD pulse scan
=============

.. Generated by doc/pulse_scan.py (make pulse-scan); edits are lost when it runs again.

A PD pulse must either be ignored or taken. It is ignored when every tail stays within {pulse.IGNORED_BAND * 100:g}% of its value before the pulse, from PD rising to the end of the run. It is taken when every tail falls under {pulse.TAKEN_FLOOR * 100:g}% of that value and then rises exactly once (from under 10% to over 25%), the tails settle within 1% of their value before inside {pulse.WAKE_LIMIT * 1e6:g} us of PD falling, and no tail overshoots by more than {pulse.OVERSHOOT_LIMIT:g}%. Any other pulse is neither, which is a failure. The pulse bench finds the boundary between the two classes by bisection and judges a few widths around it. This scan judges {len(fine)} widths from {fine[0]:g} to {fine[-1]:g} ns in 0.5 ns steps and {len(widths) - len(fine)} widths from {widths[len(fine)]:g} ns to {widths[-1] / 1000:g} us, ten a decade.

Each pulse is a separate transient of the whole circuit from its operating point with PD low. PD comes from a driver through 1k with 0.2 ns edges, and its width is taken between the 50% points. The tails run through 50 ohm into nodes held at 0.85 V, and each run lasts until 12 us after PD falls.

This page is generated by doc/pulse_scan.py. The figures come from the run in {run}, made on {day} with ``{command}`` on the netlists of {tree}. {netlists}. The run covers {covered}, and it found {count} pulses in neither class.

Classes
-------

Widths in ns of each class at each corner and code.

{table(("Corner", "Code", "Ignored", "Taken", "Neither"), summary)}

Pulses in neither class
-----------------------

"""
    if neither:
        text += table(("Corner", "Code", "Width (ns)", "Reason"), neither) + "\n"
    else:
        text += "None.\n"
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the --out folder of the scan's signoff sim")
    parser.add_argument("output", type=Path)
    parser.add_argument("--command", required=True, help="the command that made the run")
    arguments = parser.parse_args()
    cases = read_scan(arguments.run)
    arguments.output.write_text(render(cases, arguments.run, arguments.command, *provenance(arguments.run)))


if __name__ == "__main__":
    try:
        main()
    except (FigureError, OSError) as error:
        sys.exit(f"pulse scan page failed: {error}")

"""Wake of the tails after power-down, supply current and tail leakage in power-down."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from reuref import figures, wake

# the 20 us power-down, drawn in the datasheet, its entry from 0.2 us before PD rises to 2 us after
CURVE_CASE = 5
ENTRY_BEFORE = 0.2e-6
ENTRY_AFTER = 2e-6


def main(run):
    table = figures.read_table(run / "wake_tran.txt")
    times = figures.read_assignments(run / "wake_times.txt")
    results, cases = wake.analyse(table, times)

    for name, edge in (("wake_curve.txt", "fall"), ("wake_entry_curve.txt", "rise")):
        shown = wake.curve(table, cases[CURVE_CASE], before=ENTRY_BEFORE if edge == "rise" else 1e-6,
                           after=ENTRY_AFTER if edge == "rise" else 10e-6, edge=edge)
        np.savetxt(run / name, shown, fmt="%.9g", header="time pd tail0 tail1 tail2 tail3", comments="")

    for name, value, note in results:
        print(f"{name} = {value:.4g}  {note}")


figures.run_post(main, "wake")

"""Wake of the tails after power-down, supply current and tail leakage in power-down."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from reuref import figures, wake

# the 20 us power-down, drawn in the datasheet
CURVE_CASE = 5


def main(run):
    table = figures.read_table(run / "wake_tran.txt")
    times = figures.read_assignments(run / "wake_times.txt")
    results, cases = wake.analyse(table, times)

    np.savetxt(run / "wake_curve.txt", wake.curve(table, cases[CURVE_CASE]), fmt="%.9g",
               header="time pd tail0 tail1 tail2 tail3", comments="")

    for name, value, note in results:
        print(f"{name} = {value:.4g}  {note}")


figures.run_post(main, "wake")

"""Gain error of each tail of reuref_mirror against its input current."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from reuref import figures

# tails held at 0.5 V, then at 1.2 V
LEVELS = ("low", "high")


def gain_error_pct(tails, reference):
    """(I_tail / I_in - 1) x 100 for each tail."""
    if not (math.isfinite(reference) and reference > 0):
        raise figures.FigureError(f"input current {reference} A is not positive")
    return [(tail / reference - 1) * 100 for tail in figures.running(tails, "mirror")]


def main(run):
    for level in LEVELS:
        table = figures.read_table(run / f"mirror_{level}.txt")
        reference = figures.column(table, "i(vin)")[0]
        tails = [figures.column(table, f"i(vtail{branch})")[0] for branch in range(4)]
        for error in gain_error_pct(tails, reference):
            print(f"gain_error_pct = {error:.4f}")


if __name__ == "__main__":
    figures.run_post(main, "mirror")

"""Line regulation of I_P, the core's current into the R1 DAC, from 1.62 V to 1.98 V."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from reuref import figures

SUPPLIES = {"low": 1.62, "mid": 1.8, "high": 1.98}

# I_P is about 10 uA; under this the core sits in its zero-current state
RUNNING_CURRENT = 1e-6


def line_pct(low, mid, high):
    """(I_P at 1.98 V - I_P at 1.62 V) / I_P at 1.8 V x 100."""
    for current in (low, mid, high):
        if not (math.isfinite(current) and current > RUNNING_CURRENT):
            raise figures.FigureError(f"I_P of {current} A, so the core is not running")
    return (high - low) / mid * 100


def read_level(run, level):
    """I_P from one operating point, after checking that it was taken at its supply."""
    table = figures.read_table(run / f"ptat_{level}.txt")
    supply = figures.column(table, "v(vdd)")[0]
    if abs(supply - SUPPLIES[level]) > 1e-6:
        raise figures.FigureError(f"ptat_{level}.txt was taken at {supply} V, not {SUPPLIES[level]} V")
    return figures.column(table, "i(vread)")[0]


def main(run):
    currents = [read_level(run, level) for level in SUPPLIES]
    print(f"line_pct = {line_pct(*currents):.4f}")


if __name__ == "__main__":
    figures.run_post(main, "ptat")

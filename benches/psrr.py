"""Tail ripple for 100 mV on the supply: the AC sweep, then each sine transient."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from reuref import figures

RIPPLE_RUNS = 4
TAILS = [f"i(vhold{branch})" for branch in range(4)]


def main(run):
    # code by the trim rule, and the operating point measured at it
    code = figures.read_search(run)
    operating_point = figures.read_table(run / "psrr_op.txt")
    figures.check_measured_at(operating_point, code, *figures.corner_conditions())
    print(f"code = {code}")

    # small signal
    sweep = figures.read_table(run / "psrr_ac.txt")
    figures.running([-figures.column(operating_point, tail)[0] for tail in TAILS], "psrr operating point")
    worst = max(figures.ac_ripple_pct(figures.column(sweep, tail), -figures.column(operating_point, tail)[0])
                for tail in TAILS)
    print(f"ripple_pct = {worst:.4f}  ac, 1 kHz to 500 MHz")

    # ripple against frequency, for the datasheet
    curve = [[figures.ac_ripple_pct([point], -figures.column(operating_point, tail)[0]) for point in figures.column(sweep, tail)]
             for tail in TAILS]
    np.savetxt(run / "psrr_curve.txt", np.column_stack([figures.column(sweep, "frequency"), *curve]), fmt="%.9g",
               header=" ".join(["frequency"] + [f"tail{branch}" for branch in range(4)]), comments="")

    # transients
    runs = figures.read_table(run / "psrr_runs.txt")
    frequencies, settles = figures.column(runs, "frequency"), figures.column(runs, "settle")
    if len(frequencies) != RIPPLE_RUNS:
        raise figures.FigureError(f"psrr_runs.txt lists {len(frequencies)} transients, not {RIPPLE_RUNS}")

    sines = []
    for index, (frequency, settle) in enumerate(zip(frequencies, settles)):
        table = figures.read_table(run / f"psrr_tran{index}.txt")
        time = figures.column(table, "time")
        worst = max(figures.tran_ripple_pct(time, -figures.column(table, tail), 1 / frequency, settle) for tail in TAILS)
        print(f"ripple_pct = {worst:.4f}  sine at {frequency:.4g} Hz")
        sines.append((frequency, worst))
    np.savetxt(run / "psrr_sine.txt", sines, fmt="%.9g", header="frequency ripple_pct", comments="")


figures.run_post(main, "psrr")

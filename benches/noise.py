"""Integrated noise of each tail, 1 kHz to 100 MHz, and the poly resistors' share of it."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from reuref import figures

TAIL = 50e-6
# res_high_po is a subcircuit of two resistors, rhead and rbody.
POLY = re.compile(r"onoise_total_r\.xdut\.\S+\.r(head|body)")


def main(run):
    # code by the trim rule, and the operating point measured at it
    code = figures.read_search(run)
    operating_point = figures.read_table(run / "noise_op.txt")
    figures.check_measured_at(operating_point, code, *figures.corner_conditions())
    figures.running([-figures.column(operating_point, f"i(vhold{branch})")[0] for branch in range(4)], "noise operating point")
    print(f"code = {code}")

    for branch in range(4):
        spectrum = figures.read_table(run / f"noise_spectrum{branch}.txt")
        rms = figures.rms_noise(figures.column(spectrum, "frequency"), figures.column(spectrum, "onoise_spectrum"))
        print(f"noise_pct = {rms / TAIL * 100:.4f}  tail {branch}")

        # ngspice can lose a resistor's noise without a word, so the poly contributions must be there.
        totals = figures.read_assignments(run / f"noise_total{branch}.txt")
        poly = [value for name, value in totals.items() if POLY.fullmatch(name)]
        if not poly or not all(value > 0 for value in poly):
            raise figures.FigureError(f"tail {branch}: {len(poly)} poly resistor contributions, "
                                      f"{sum(value <= 0 for value in poly)} of them without noise")
        share = sum(value**2 for value in poly) / figures.column(totals, "onoise_total") ** 2 * 100
        print(f"poly_noise_share_pct = {share:.2f}  tail {branch}")


figures.run_post(main, "noise")

"""Output capacitance of each tail from its admittance at 1 GHz, and the admittance for the datasheet."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from reuref import admittance, figures

HOLDS = (0.5, 1.2)
BRANCHES = 4


def main(run):
    code = figures.read_search(run)
    print(f"code = {code}")

    curve = []
    for index, hold in enumerate(HOLDS):
        operating_point = figures.read_table(run / f"admittance_op{index}.txt")
        figures.check_measured_at(operating_point, code, *figures.corner_conditions())
        figures.running([-figures.column(operating_point, f"i(vhold{branch})")[0] for branch in range(BRANCHES)],
                        f"admittance operating point at {hold:g} V")
        for branch in range(BRANCHES):
            if abs(figures.single(operating_point, f"v(hold{branch})") - hold) > 1e-9:
                raise figures.FigureError(f"tail {branch} sat at {figures.single(operating_point, f'v(hold{branch})'):g} V, not {hold:g} V")
            table = figures.read_table(run / f"admittance_ac{index}_{branch}.txt")
            frequency = figures.column(table, "frequency").real
            values = admittance.admittance(figures.column(table, f"i(vsense{branch})"), figures.column(table, f"v(iout{branch})"))
            farads = admittance.capacitance(frequency, values)
            print(f"output_cap_ff = {farads * 1e15:.4g}  tail {branch}, {hold:g} V")
            curve.append((hold, branch, frequency, values))

    # admittance against frequency, for the datasheet
    frequency = curve[0][2]
    if any(len(other) != len(frequency) or np.any(np.abs(other / frequency - 1) > 1e-9) for _, _, other, _ in curve):
        raise figures.FigureError("the AC runs swept different frequencies")
    columns = [frequency] + [np.abs(values) for _, _, _, values in curve]
    names = ["frequency"] + [f"tail{branch}_{hold:g}V" for hold, branch, _, _ in curve]
    np.savetxt(run / "admittance_curve.txt", np.column_stack(columns), fmt="%.9g", header=" ".join(names), comments="")


if __name__ == "__main__":
    figures.run_post(main, "admittance")

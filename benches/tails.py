"""Tails bench of reuref, run by signoff as a command bench."""

import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from reuref import cosim, trim
from reuref.spice import SpiceError

RAMP = 10e-6
STOP = 200e-6
WINDOW = 10e-6
STEP = 50e-9


def main():
    run = trim.environment()
    supply, temperature = run.supply, run.temperature

    # code chosen by the trim-search logic in a first power-up at 27 C and 1.8 V
    code = cosim.choose_code(run.header, run.netlist, run.folder, RAMP, log=run.folder / "tails.logic.ngspice.log")

    # the rule's code from operating points, for comparison
    fixture = trim.Fixture.from_environment("tails", ramp=RAMP)
    fixture.set(supply=1.8, temperature=27.0, hold=0.85)
    rule_code = trim.choose_code(fixture.total)

    # Power-up from 0 V at the corner. The transient starts from the ramp's own 0 V point,
    # with no initial conditions, so the start-up circuit has to do its job.
    fixture.set(code=code, supply=supply, temperature=temperature)
    time, currents = fixture.transient(STEP, STOP)
    settled = trim.window_mean(time, currents, STOP - WINDOW, STOP)
    before = trim.window_mean(time, currents, STOP - 2 * WINDOW, STOP - WINDOW)
    fixture.close()
    fixture.check_fallbacks()

    print(f"code = {code}")
    print(f"rule_code = {rule_code}")
    print(f"code_difference = {code - rule_code}")
    for error in trim.branch_error_pct(settled):
        print(f"tail_error_pct = {error:.6g}")

    # change of each tail between the last two windows, for judging whether 200 us was enough
    for change in (settled - before) / trim.TAIL * 100:
        print(f"tail_settle_pct = {change:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, trim.MeasureError, OSError) as error:
        sys.exit(f"tails bench failed: {error}")

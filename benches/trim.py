"""Trim bench of reuref, run by signoff as a command bench."""

import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from reuref import trim
from reuref.spice import SpiceError

NOMINAL = {"supply": 1.8, "temperature": 27.0, "hold": 0.85}
HOLDS = (0.5, 1.2)


def code_table(fixture, **settings):
    fixture.set(**settings)
    return fixture.code_table()


def write_curve(path, names, columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.9g", header=" ".join(names), comments="")


def main():
    fixture = trim.Fixture.from_environment("trim")
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = fixture.supply
    figures = []

    # every later operating point starts from this one
    fixture.tails(code=8, **NOMINAL)
    fixture.start_here()

    # the code at 27 C and 1.8 V, and the end codes there for the reach
    # The run at 1.8 V takes every code there and gives the span and steps at 27 C and 1.8 V. The
    # runs at the other supplies need only the codes that the rule tries and the end codes.
    nominal = {}
    if supply == NOMINAL["supply"]:
        nominal.update(enumerate(code_table(fixture, **NOMINAL)))
    fixture.set(**NOMINAL)
    for trial in (0, trim.CODES - 1):
        if trial not in nominal:
            nominal[trial] = fixture.tails(code=trial)

    def total(trial):
        if trial not in nominal:
            nominal[trial] = fixture.tails(code=trial, **NOMINAL)
        return nominal[trial].sum()

    code = trim.choose_code(total)
    figures.append(("reach_pct", trim.reach_pct(nominal[0].mean(), nominal[trim.CODES - 1].mean())))

    # span and steps at the run's supply, and the untrimmed tails at code 8
    at_supply = np.array([nominal[trial] for trial in range(trim.CODES)]) if supply == NOMINAL["supply"] \
        else code_table(fixture, supply=supply)
    means = at_supply.mean(axis=1)
    steps = trim.step_pct(means)
    figures += [("span_pct", trim.span_pct(means)), ("step_pct", steps.min()), ("step_pct", steps.max())]
    figures += [("untrimmed_error_pct", error) for error in trim.branch_error_pct(at_supply[8])]

    # chosen code over temperature, at both ends of the tail range
    fixture.set(code=code, supply=supply)
    sweeps = []
    for hold in HOLDS:
        fixture.set(hold=hold)
        temperatures, currents = fixture.sweep_temperature(trim.COLD, trim.HOT, 7.5)
        sweeps.append(currents)
    highest, lowest = trim.error_extremes(sweeps)
    figures += [("branch_error_pct", error) for pair in zip(highest, lowest) for error in pair]
    figures += [("drift_ppm", drift) for drift in trim.worst_drift_ppm(temperatures, sweeps)]

    # The sweeps and alters must leave the die as it was, mismatch draw and temperature alike.
    again = fixture.tails(code=8, **NOMINAL)
    if not np.allclose(again, nominal[8], rtol=1e-6, atol=0):
        raise SpiceError(f"code 8 reads {again} at the end, {nominal[8]} at the start")
    fixture.close()
    fixture.check_fallbacks()

    # curves for the datasheet
    tails = [f"tail{branch}" for branch in range(trim.BRANCHES)]
    chosen = (np.arange(trim.CODES) == code).astype(int)
    if supply == NOMINAL["supply"]:
        write_curve(folder / "trim_codes.txt", ["code", "chosen", *tails], [np.arange(trim.CODES), chosen, at_supply])
    holds = np.repeat(HOLDS, len(temperatures))
    write_curve(folder / "trim_temperature.txt", ["temperature", "supply", "hold", *tails],
                [np.tile(temperatures, len(HOLDS)), np.full(holds.shape, supply), holds, np.concatenate(sweeps)])

    print(f"code = {code}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, trim.MeasureError, OSError) as error:
        sys.exit(f"trim bench failed: {error}")

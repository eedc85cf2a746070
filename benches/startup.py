"""Tail error 50 us after the supply reaches 1.62 V, and the start-up current left once released."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from reuref import figures

RAMPS = 2
LOWEST_SUPPLY = 1.62
CHECK_DELAY = 50e-6
FINAL_WINDOW = 10e-6
CURVE_MARGIN = 5e-6
INJECTION = "@m.xdut.xstartup.xminject.msky130_fd_pr__nfet_01v8[id]"
FEED = [f"@m.xdut.xctat.xmf{unit}.msky130_fd_pr__pfet_01v8_lvt[id]" for unit in "abcde"]

run = Path(os.environ.get("SIGNOFF_DIR", "."))
runs = figures.read_table(run / "startup_runs.txt")
starts, ramps, supplies = (figures.column(runs, name) for name in ("ramp_start", "ramp_time", "vdd"))
if len(ramps) != RAMPS:
    raise SystemExit(f"startup_runs.txt lists {len(ramps)} ramps, not {RAMPS}")

for index, (start, ramp, supply) in enumerate(zip(starts, ramps, supplies)):
    table = figures.read_table(run / f"startup_tran{index}.txt")
    time = figures.column(table, "time")
    check = start + ramp * LOWEST_SUPPLY / supply + CHECK_DELAY
    end = time[-1]

    # power-up to just past the check, for the datasheet
    shown = time <= check + CURVE_MARGIN
    curve = [time, figures.column(table, "v(vdd)")] + [-figures.column(table, f"i(vhold{branch})") for branch in range(4)]
    np.savetxt(run / f"startup_curve{index}.txt", np.column_stack(curve)[shown], fmt="%.9g",
               header="time vdd tail0 tail1 tail2 tail3", comments="")

    for branch in range(4):
        tail = -figures.column(table, f"i(vhold{branch})")
        final = figures.mean_over(time, tail, end - FINAL_WINDOW, end)
        error = figures.settle_error_pct(figures.value_at(time, tail, check), final)
        print(f"settle_error_pct = {error:.4f}  tail {branch}, {ramp * 1e6:g} us ramp")
        print(f"overshoot_pct = {figures.overshoot_pct(time, tail, final):.4g}  tail {branch}, {ramp * 1e6:g} us ramp")

    injection = figures.mean_over(time, figures.column(table, INJECTION), end - FINAL_WINDOW, end)
    core = sum(figures.mean_over(time, figures.column(table, unit), end - FINAL_WINDOW, end) for unit in FEED)
    if not core > 0:
        raise SystemExit(f"the pnp feed carries {core:g} A at the end of the {ramp * 1e6:g} us ramp")
    print(f"released_pct = {injection / core * 100:.4g}  {ramp * 1e6:g} us ramp")

"""Phase margin of the CTAT loop from the double injection at cbias."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from reuref import figures

run = Path(os.environ.get("SIGNOFF_DIR", "."))

operating_point = figures.read_table(run / "loop_op.txt")
figures.running([-figures.column(operating_point, f"i(vhold{branch})")[0] for branch in range(4)], "loop operating point")

voltage_run = figures.read_table(run / "loop_voltage.txt")
current_run = figures.read_table(run / "loop_current.txt")
freq = figures.column(voltage_run, "frequency")
if not np.array_equal(freq, figures.column(current_run, "frequency")):
    raise SystemExit("the two injection runs have different frequencies")

# Vprobe runs from cbias to ampout, so the amplifier's current toward cbias is -i(vprobe).
gain = figures.double_injection(figures.column(voltage_run, "v(ampout)"),
                                figures.column(voltage_run, "v(cbias)"),
                                -figures.column(current_run, "i(vprobe)"))

crossings = figures.unity_crossings(freq, gain)
margin = figures.phase_margin(freq, gain)
crossover = min(crossings, key=lambda crossing: crossing[1])[0]

print(f"dc_gain_db = {20 * math.log10(abs(gain[0])):.2f}")
print(f"crossover_hz = {crossover:.4g}")
print(f"pm_deg = {margin:.2f}")

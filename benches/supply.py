"""Supply current after power-up, the four tails included."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from reuref import figures

FINAL_WINDOW = 10e-6

run = Path(os.environ.get("SIGNOFF_DIR", "."))
table = figures.read_table(run / "supply_tran.txt")
time = figures.column(table, "time")
end = time[-1]

# Every source delivers current here, so ngspice reads each negative.
tails = [figures.mean_over(time, -figures.column(table, f"i(vhold{branch})"), end - FINAL_WINDOW, end) for branch in range(4)]
supply = figures.mean_over(time, -figures.column(table, "i(vsupply)"), end - FINAL_WINDOW, end)
total = supply + sum(figures.running(tails, "supply run"))

print(f"idd_ua = {total * 1e6:.3f}")

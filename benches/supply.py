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
sources = ["i(vsupply)"] + [f"i(vhold{branch})" for branch in range(4)]
total = sum(figures.mean_over(time, -figures.column(table, source), end - FINAL_WINDOW, end) for source in sources)

print(f"idd_ua = {total * 1e6:.3f}")

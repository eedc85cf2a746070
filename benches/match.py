"""Worst pair difference of the four tails over the three output arrangements."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from reuref import figures

run = Path(os.environ.get("SIGNOFF_DIR", "."))

worst = 0.0
for arrangement in ("low", "high", "mixed"):
    table = figures.read_table(run / f"match_{arrangement}.txt")
    # Each hold source delivers its tail, so ngspice reads it negative.
    currents = [-figures.column(table, f"i(vhold{branch})")[0] for branch in range(4)]
    worst = max(worst, figures.pair_diff_pct(figures.running(currents, arrangement)))

print(f"pair_diff_pct = {worst:.4f}")

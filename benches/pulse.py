"""PD pulse bench of reuref, run by signoff as a command bench: every pulse ignored or taken, and the width between."""

import argparse
import os
import resource
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from reuref import pulse, trim
from reuref.figures import FigureError
from reuref.spice import SpiceError

NS = 1e-9

# timeline: PD low from the operating point, the value before read from 0.1 to 0.45 us, PD's
# 50% rising point at 0.5 us, and the run read on to 12 us after PD's 50% falling point
DELAY = 0.5e-6
BEFORE = (0.1e-6, 0.45e-6)
AFTER = 12e-6
EDGE = 0.2e-9

# The pulse's corners are breakpoints, where ngspice cuts its step to a tenth of the 0.2 ns edge,
# so the maximum step bounds only the quiet stretches. At 50 ns the figures lay within 0.03 us and
# 0.03 points of a run at 1 ns steps (ss_cold, code 15, 5 and 16 ns, netlists of 7b996c7); at 100 ns
# a wake read 0.1 us early.
LARGEST_STEP = 50e-9

# Trapezoidal with a little damping, as in the wake bench, where plain trapezoidal steps rang by 3%.
OPTIONS = "method=trap xmu=0.45"

# The pulse read back must match the one asked for to within 1 ps.
TOLERANCE = 1e-12

# The fixed widths are judged first, and the two beside the boundary are the bisection's bracket
# (5 and 20 ns once the PD filter is in), so six halvings take it under 0.25 ns. A boundary under
# the narrowest fixed width is bracketed from LOWEST.
LOWEST = 0.5
RESOLUTION = 0.25

# A bisection width that is not judged is run only to this long after PD falls, which shows its side:
# a pulse that is taken cuts the tails within about 50 ns of PD rising.
SIDE_AFTER = 1e-6
NEIGHBOURS = 0.25
FIXED = (1.0, 5.0, 20.0, 100.0, 1000.0)

# ISUM and the start-up's kick, for ISUM at the kick's peak after the shortest pulse taken
ISUM = "v(xdut.isum)"
KICK = "v(xdut.xstartup.kick)"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


class Bench:
    """One session of the whole circuit. Each pulse alters the PD source and runs again."""

    def __init__(self, run, code):
        self.fixture = trim.Fixture(run.header, run.netlist, trim.TOP, run.supply, run.temperature,
                                    log=run.folder / "pulse.ngspice.log")
        self.session = self.fixture.session
        self.supply, self.temperature = run.supply, run.temperature

        # Operating point with PD low, solved as every bench solves it. Each pulse's transient then
        # starts by Newton's method from it, and every run is checked to start there.
        self.start = self.fixture.tails(code=code)
        self.fixture.start_here()
        self.session.command(f"option {OPTIONS}")
        self.session.command("save v(pd_drive) " + " ".join(f"{source}#branch" for source in trim.HOLDS)
                             + f" {ISUM} {KICK}")
        self.verdicts = {}
        self.sides = {}
        self.kick_peaks = {}

    def close(self):
        self.fixture.close()
        self.fixture.check_fallbacks()

    def run(self, width_ns, after):
        """One pulse, read to after past PD's fall: time, PD's edges, the tails and their values before."""
        width = width_ns * NS
        if not width > EDGE:
            raise FigureError(f"a {width_ns:g} ns pulse is not wider than its {EDGE / NS:g} ns edges")

        # PULSE's own width is the flat top, so the 50% points lie one edge further apart
        end = DELAY + width + after
        shape = [0, self.supply, DELAY - EDGE / 2, EDGE, EDGE, width - EDGE, 2 * end]
        self.session.command(f"alter @vpd[pulse] = [ {' '.join(f'{value:.12g}' for value in shape)} ]")
        self.session.analysis(f"tran {LARGEST_STEP:g} {end:.12g} 0 {LARGEST_STEP:g}")
        used = self.session.temperatures
        if len(used) != 1 or abs(used[0] - self.temperature) > 1e-4:
            raise SpiceError(f"ngspice ran at {used} C, not {self.temperature:g} C")

        time = self.session.vector("time")
        if abs(time[-1] - end) > 1e-3 * after:
            raise SpiceError(f"the run ended at {time[-1]:g} s, not {end:g} s")
        edges = pulse.read_pulse(time, self.session.vector("v(pd_drive)"), self.supply)
        pulse.check_pulse(edges, DELAY, width, EDGE, TOLERANCE)

        # a sunk tail reads as a negative source current
        tails = np.column_stack([-self.session.vector(f"{source}#branch") for source in trim.HOLDS])
        pulse.check_start(tails[0], self.start)
        return time, edges, tails, pulse.value_before(time, tails, *BEFORE)

    def judge(self, width_ns):
        if width_ns in self.verdicts:
            return self.verdicts[width_ns]
        time, edges, tails, before = self.run(width_ns, AFTER)
        verdict = pulse.judge(time, tails, before, edges.rise, edges.fall, time[-1])
        self.verdicts[width_ns] = verdict
        if verdict.kind == pulse.TAKEN:
            self.kick_peaks[width_ns] = pulse.kick_peak(time, self.session.vector(KICK), self.session.vector(ISUM),
                                                        self.supply)
        return verdict

    def long_side(self, width_ns):
        """The side of a width, from its verdict when it has one and from a short run otherwise."""
        if width_ns in self.verdicts:
            return self.verdicts[width_ns].long_side
        if width_ns not in self.sides:
            time, edges, tails, before = self.run(width_ns, SIDE_AFTER)
            self.sides[width_ns] = pulse.falls_past_half(time, tails, before, edges.rise, time[-1])
        return self.sides[width_ns]


def read_code():
    try:
        value = float(os.environ["SIGNOFF_CODE"])
    except KeyError:
        raise trim.MeasureError("SIGNOFF_CODE is not set; run this bench through signoff with code in its at") from None
    except ValueError:
        raise trim.MeasureError(f"SIGNOFF_CODE is {os.environ['SIGNOFF_CODE']!r}, not a number") from None
    if value != round(value) or not 0 <= value < trim.CODES:
        raise trim.MeasureError(f"code {value:g} is not one of 0 to {trim.CODES - 1}")
    return int(round(value))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--scan", action="store_true", help="judge the widths of the full scan, with no bisection")
    scan = parser.parse_args().scan

    run = trim.environment()
    code = read_code()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    start = cpu_seconds()
    bench = Bench(run, code)
    try:
        if scan:
            boundary = None
            for width_ns in pulse.scan_widths():
                bench.judge(width_ns)
        else:
            for width_ns in FIXED:
                bench.judge(width_ns)
            short, long = pulse.bracket(bench.long_side, FIXED, LOWEST)
            boundary = pulse.bisect(bench.long_side, short, long, RESOLUTION)
            for width_ns in (boundary - NEIGHBOURS, boundary + NEIGHBOURS):
                bench.judge(round(width_ns, 6))
    finally:
        bench.close()

    widths = sorted(bench.verdicts)
    pulse.write_runs(run.folder / "pulse_runs.csv",
                     [pulse.record(corner, code, width_ns, bench.verdicts[width_ns]) for width_ns in widths])

    if boundary is not None:
        print(f"boundary_ns = {boundary:.4g}")
        shortest = min((width_ns for width_ns in widths if width_ns in bench.kick_peaks), default=None)
        if shortest is None:
            raise FigureError("no pulse was taken, so no kick was read")
        print(f"kick_isum_v = {bench.kick_peaks[shortest]:.4g}  after the shortest pulse taken, {shortest:g} ns")
    print(f"neither = {sum(verdict.kind == pulse.NEITHER for verdict in bench.verdicts.values())}")
    for width_ns in widths:
        print(f"width_ns = {width_ns:g}  {bench.verdicts[width_ns].describe()}")
    for width_ns in sorted(bench.sides):
        print(f"bisection_ns = {width_ns:g}  {'long' if bench.sides[width_ns] else 'short'} side, "
              f"read to {SIDE_AFTER * 1e6:g} us after PD falls")
    print(f"note: {len(widths)} pulses judged and {len(bench.sides)} read for their side in one session, "
          f"widths between PD's 50% points, "
          f"{cpu_seconds() - start:.0f} s of CPU", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, FigureError, trim.MeasureError, OSError) as error:
        sys.exit(f"pulse bench failed: {error}")

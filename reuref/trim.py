"""Trim measurements of the reference, and the fixture that the trim and tails benches share."""

import os
import sys
from pathlib import Path

import numpy as np

from reuref.spice import Session, SpiceError

TOP = Path(__file__).resolve().parents[1] / "netlist/reuref.spice"

TAIL = 50e-6
STEP = 0.0215 * TAIL
BRANCHES = 4
BITS = 4
CODES = 2**BITS
COLD = -20.0
HOT = 85.0
# a continued sweep's last point against an operating point solved from scratch
SWEEP_END = 1e-5


class MeasureError(ValueError):
    pass


def _finite(values, shape=None, what="values"):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} are not numbers: {error}") from None
    if array.size == 0:
        raise MeasureError(f"{what} are empty")
    if shape is not None and array.shape != shape:
        raise MeasureError(f"{what} have shape {array.shape}, not {shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} hold NaN or infinity")
    return array


# Code choice

def threshold():
    return BRANCHES * (TAIL + STEP / 2)


def choose_code(total):
    """Successive approximation, MSB first: a trial bit stays when the summed tails are not above the threshold."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        current = float(_finite(total(trial), (), f"summed tails at code {trial}"))
        if current <= threshold():
            code = trial
    return code


# Span and step, on the mean of the four tails

def mid_current(means):
    means = _finite(means, (CODES,), "code means")
    return (means[7] + means[8]) / 2


def span_pct(means):
    means = _finite(means, (CODES,), "code means")
    mid = mid_current(means)
    return min(mid - means[0], means[-1] - mid) / mid * 100


def step_pct(means):
    means = _finite(means, (CODES,), "code means")
    return np.diff(means) / mid_current(means) * 100


def reach_pct(lowest, highest):
    """How far the end codes reach past the 50 uA target: the lesser of I(15) above it and I(0) below it.

    lowest and highest are the mean tails at codes 0 and 15.
    """
    lowest, highest = (float(_finite(value, (), "end code means")) for value in (lowest, highest))
    return min(highest - TAIL, TAIL - lowest) / TAIL * 100


# Branch error and drift

def branch_error_pct(currents):
    return (_finite(currents, what="branch currents") - TAIL) / TAIL * 100


def error_extremes(sweeps):
    """Highest and lowest error of each branch over all sweeps, each sweep shaped (points, branches)."""
    errors = np.concatenate([branch_error_pct(sweep).reshape(-1, BRANCHES) for sweep in sweeps])
    return errors.max(axis=0), errors.min(axis=0)


def drift_ppm(temperatures, currents):
    """Box-method drift of each branch: (Imax - Imin) / (Imean (Tmax - Tmin)) in ppm/C."""
    temperatures = _finite(temperatures, what="temperatures")
    currents = _finite(currents, what="branch currents")
    if temperatures.ndim != 1 or currents.shape[0] != len(temperatures):
        raise MeasureError(f"{currents.shape[0]} currents for {len(temperatures)} temperatures")
    if temperatures.min() > COLD + 1e-6 or temperatures.max() < HOT - 1e-6:
        raise MeasureError(f"the sweep spans {temperatures.min():g} to {temperatures.max():g} C, not {COLD:g} to {HOT:g} C")
    span = temperatures.max() - temperatures.min()
    return (currents.max(axis=0) - currents.min(axis=0)) / (currents.mean(axis=0) * span) * 1e6


def worst_drift_ppm(temperatures, sweeps):
    """Each branch's larger drift over several sweeps at the same temperatures."""
    return np.max([drift_ppm(temperatures, sweep) for sweep in sweeps], axis=0)


# Settled value of a transient

def window_mean(time, values, start, stop):
    """Time-weighted mean of each column over [start, stop], with the edges interpolated."""
    time = _finite(time, what="times")
    values = _finite(values, what="transient values")
    if time.ndim != 1 or values.shape[0] != len(time) or np.any(np.diff(time) < 0):
        raise MeasureError("times must rise and match the values")
    if not start < stop or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the run from {time[0]:g} to {time[-1]:g} s does not hold the window {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    means = []
    for column in values.reshape(len(time), -1).T:
        ends = np.interp([start, stop], time, column)
        points = np.concatenate([ends[:1], column[inside], ends[1:]])
        means.append(np.sum((points[1:] + points[:-1]) / 2 * np.diff(grid)) / (stop - start))
    return np.array(means).reshape(values.shape[1:])


# Fixture around the top cell

FIXTURE = """\
* reuref trim fixture
.include "{header}"
.include "{netlist}"
.include "{top}"

vsupply vdd 0 dc {supply} {ramp}
xdut vdd 0 iout0 iout1 iout2 iout3 trim0 trim1 trim2 trim3 pd reuref

* trim pins at 0 or vdd through 1k, decoded from the code source
* One source sets the code on all four pins.
vcode code 0 dc 0
btrim0 drive0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
btrim1 drive1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btrim2 drive2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btrim3 drive3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k

* power-down pin held low through 1k
vpd pd_drive 0 dc 0
rpd pd_drive pd 1k

{loads}
.end
"""

LOADS = """\
* tails through 50 ohm into held nodes
rtail0 iout0 hold0 50
rtail1 iout1 hold1 50
rtail2 iout2 hold2 50
rtail3 iout3 hold3 50
vhold0 hold0 0 dc {hold}
vhold1 hold1 0 dc {hold}
vhold2 hold2 0 dc {hold}
vhold3 hold3 0 dc {hold}
"""

HOLDS = [f"vhold{branch}" for branch in range(BRANCHES)]


class Run:
    def __init__(self, header, netlist, folder, supply, temperature):
        self.header, self.netlist, self.folder = header, netlist, folder
        self.supply, self.temperature = supply, temperature


def environment():
    """The files, folder, supply and temperature of a signoff command bench's run."""
    try:
        header, netlist, folder = (Path(os.environ[key]) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        supply, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set; run this bench through signoff") from None
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number: {error}") from None
    for path in (header, netlist, TOP):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    return Run(header, netlist, folder, supply, temperature)


class Fixture:
    """The top cell in one ngspice session. Sources change by alter, so a mismatch sample stays one die."""

    def __init__(self, header, netlist, top, supply, temperature, ramp=None, log=None):
        self.supply = supply
        self.temperature = temperature
        self.code = 0
        self.hold = 0.85
        self.ramp_to = supply
        self.ramp = ramp
        ramp_text = f"pwl(0 0 {ramp:g} {supply:g})" if ramp else ""
        self.deck = FIXTURE.format(header=header, netlist=netlist, top=top, supply=f"{supply:g}", ramp=ramp_text,
                                   loads=LOADS.format(hold=self.hold))
        self.session = Session(log)
        self.session.load(self.deck)
        self.restarts = 0

    @classmethod
    def from_environment(cls, name, ramp=None):
        """The fixture of a signoff command bench, at the run's supply and temperature, working in its folder."""
        run = environment()
        return cls(run.header, run.netlist, TOP, run.supply, run.temperature, ramp, log=run.folder / f"{name}.ngspice.log")

    def close(self):
        self.session.close()

    def start_here(self):
        """Load the deck again with every node set to the operating point last solved, and try
        Newton's method from there before gmin stepping, with the settings kept.

        With the power-down logic of reuref_startup, gmin stepping from the junction guess takes about
        370 iterations an operating point (0.5 s at tt), and Newton's method from the last point
        finds the same one to 1e-10 in a few (16 codes in 1.8 s against 8.1 s). A point that Newton's
        method misses still falls back on gmin stepping. A fixture with a supply ramp must not, because
        its transient starts from 0 V.
        """
        if self.ramp:
            raise MeasureError("a fixture with a supply ramp starts its transients from 0 V, not from set nodes")
        if not self.session.analysed:
            raise MeasureError("no operating point to start from yet")
        nodes = {name: self.session.value(name) for name in self.session.vectors() if "#" not in name}
        ends = self.deck.count("\n.end\n")
        if not nodes or ends != 1:
            raise MeasureError(f"{len(nodes)} nodes to set in a fixture with {ends} .end lines")
        nodeset = ".nodeset " + " ".join(f"v({name})={value:.12g}" for name, value in nodes.items())
        self.session.command("remcirc")
        self.session.load(self.deck.replace("\n.end\n", f"\n{nodeset}\n.end\n"))
        self.session.command("option noopiter=0")
        self.set(supply=self.supply, code=self.code, hold=self.hold, temperature=self.temperature)

    def check_fallbacks(self):
        """Fail on any operating point that converged only by ngspice's transient fallback.

        Such a point can leave a latch or a Schmitt inverter in another state than the operating
        one, and a start-up latch once gave tails 0.9 to 2.3% off that way without a failure.
        """
        if self.session.fallbacks:
            raise MeasureError(f"{self.session.fallbacks} operating points converged only by ngspice's transient fallback")
        if self.restarts:
            print(f"note: {self.restarts} temperature sweeps ended off the operating point there "
                  f"and were solved one temperature at a time", file=sys.stderr)

    def set(self, supply=None, code=None, hold=None, temperature=None):
        if supply is not None:
            self.session.alter("vsupply", dc=supply)
            self.supply = supply
        if code is not None:
            if not 0 <= code < CODES:
                raise MeasureError(f"code {code} is outside 0 to {CODES - 1}")
            self.session.alter("vcode", dc=code)
            self.code = code
        if hold is not None:
            for source in HOLDS:
                self.session.alter(source, dc=hold)
            self.hold = hold
        if temperature is not None:
            self.session.command(f"option temp={temperature:g}")
            self.temperature = temperature

    def _check_temperature(self):
        used = self.session.temperatures
        if len(used) != 1 or abs(used[0] - self.temperature) > 1e-4:
            raise SpiceError(f"ngspice ran at {used} C, not {self.temperature:g} C")

    def _tails(self):
        # A source's current flows into its positive node, so a sunk tail reads negative.
        return np.column_stack([-self.session.vector(f"{source}#branch") for source in HOLDS])

    def tails(self, **settings):
        """The four tails at an operating point."""
        self.set(**settings)
        self.session.op()
        self._check_temperature()
        return self._tails()[0]

    def total(self, code):
        return self.tails(code=code).sum()

    def code_table(self):
        """The four tails at every code, shaped (codes, branches), one operating point a code."""
        return np.array([self.tails(code=code) for code in range(CODES)])

    def sweep_temperature(self, start=COLD, stop=HOT, step=5.0):
        """Tails against temperature, shaped (points, branches). The session's own temperature is kept.

        The sweep goes on from each point to the next, which costs half of an operating point at every
        temperature. Its first point starts from the junction guess, though, and this circuit has had
        more than one operating point (a timer that folded under gmin stepping once left the pnp at a
        beta near 1 and every tail 0.8% low, from the first point to the last). The last point is
        therefore checked against an operating point solved from scratch, and the sweep falls back on one
        such point a temperature when it differs.
        """
        count = int(round((stop - start) / step)) + 1
        temperatures = start + step * np.arange(count)
        if count < 2 or abs(temperatures[-1] - stop) > 1e-6:
            raise MeasureError(f"steps of {step:g} C do not lead from {start:g} to {stop:g} C")
        own = self.temperature
        try:
            anchor = self.tails(temperature=stop)
        finally:
            self.set(temperature=own)

        with self.session.sweeps_from_last_point():
            self.session.analysis(f"dc temp {start:g} {stop:g} {step:g}")
        swept = self.session.vector("temp-sweep")
        if len(swept) != count or np.any(np.abs(swept - temperatures) > 1e-6):
            raise SpiceError(f"the sweep ran over {swept}")
        currents = self._tails()
        if np.allclose(currents[-1], anchor, rtol=SWEEP_END, atol=0):
            return temperatures, currents

        self.restarts += 1
        try:
            currents = np.array([self.tails(temperature=temperature) for temperature in temperatures])
        finally:
            self.set(temperature=own)
        return temperatures, currents

    def transient(self, step, stop, largest=None):
        self.session.analysis(f"tran {step:g} {stop:g} 0 {largest or step:g}")
        self._check_temperature()
        supply = self.session.vector("vdd")
        if abs(supply[0]) > 1e-9 or abs(supply[-1] - self.ramp_to) > 1e-6:
            raise SpiceError(f"the supply went from {supply[0]:g} to {supply[-1]:g} V, not 0 to {self.ramp_to:g} V")
        return self.session.vector("time"), self._tails()

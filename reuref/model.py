"""Model of the reference, with its parameters taken from block runs at each corner."""

import argparse
import csv
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from reuref import checks, mismatch, trim

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "reuref/model_parameters.csv"
CONTRIBUTORS = ROOT / "doc/mismatch_contributors.csv"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
RATIO = 8
ROOM = 27.0
NOMINAL_SUPPLY = 1.8
HOLD = 0.85
CODES = trim.CODES
BRANCHES = trim.BRANCHES
CORNERS = ("tt", "ss_cold", "ff_hot")


class ModelError(ValueError):
    pass


def _finite(values, what):
    return checks.finite(values, what, ModelError)


# Equations

def thermal_voltage(temperature):
    return BOLTZMANN * (np.asarray(temperature, dtype=float) + KELVIN) / CHARGE


def ptat_current(n, temperature, r1):
    """I_P = n V_T ln(K) / R1"""
    return n * thermal_voltage(temperature) * math.log(RATIO) / r1


def ctat_current(v_eb, r2):
    """I_C = V_EB / R2"""
    return v_eb / r2


def tail_current(gain, a, i_p, b, i_c):
    """I_tail = G_mirror (a I_P + b I_C)"""
    return gain * (a * i_p + b * i_c)


def slope_factor(v_r1, temperature):
    """n from the core's voltage across R1, n V_T ln(K)"""
    return v_r1 / (thermal_voltage(temperature) * math.log(RATIO))


def parallel(first, second):
    return first * second / (first + second)


# Temperature polynomials about 27 C

def fit(temperatures, values, order=2):
    """Coefficients c0, c1, ... of c0 + c1 (T - 27) + c2 (T - 27)^2, least squares."""
    temperatures = _finite(temperatures, "temperatures")
    values = _finite(values, "fitted values")
    if temperatures.shape != values.shape or temperatures.ndim != 1 or len(temperatures) <= order:
        raise ModelError(f"{values.shape} values at {temperatures.shape} temperatures can't take an order-{order} fit")
    return np.polynomial.polynomial.polyfit(temperatures - ROOM, values, order)


def polynomial(coefficients, temperature):
    return np.polynomial.polynomial.polyval(np.asarray(temperature, dtype=float) - ROOM, coefficients)


def fit_residual_pct(temperatures, values, coefficients):
    values = _finite(values, "fitted values")
    return float(np.max(np.abs(polynomial(coefficients, temperatures) / values - 1)) * 100)


# Parameters of one corner

@dataclass
class Parameters:
    corner: str
    supply: float
    code: int
    n: np.ndarray                # n(T) at the chosen code, cubic
    n_code: np.ndarray           # n at 27 C, every code
    v_eb: np.ndarray             # V_EB(T) at the chosen code, polynomial, V
    v_eb_code: np.ndarray        # V_EB at 27 C, every code, V
    offset: np.ndarray           # amplifier's input offset referred to NR2, V, polynomial
    r1_code: np.ndarray          # ohm at 27 C
    r1_tc: np.ndarray            # 1/C, 1/C^2
    r2_code: np.ndarray
    r2_tc: np.ndarray
    taps: float                  # tap string at NR2, ohm at 27 C
    taps_tc: np.ndarray
    a: np.ndarray                # a(T), polynomial
    b: np.ndarray
    gain: np.ndarray             # each tail's mirror gain at 27 C
    gain_tc: np.ndarray
    gain_out: float              # per volt of tail node
    gm_over_i: np.ndarray        # mirror's gm/I(T), 1/V, polynomial
    line: np.ndarray             # line regulation(T), 1/V, polynomial
    noise_sum_pct: float         # sum's noise through the mirror, % of 50 uA rms, 1 kHz to 100 MHz
    noise_mirror_pct: float      # mirror's own noise in one tail
    noise_branch_pct: float      # the part of it that is a tail's own

    def __post_init__(self):
        self.code = int(self.code)
        if not 0 <= self.code < CODES:
            raise ModelError(f"{self.corner}: code {self.code} is outside 0 to {CODES - 1}")
        for name, size in SHAPES.items():
            value = _finite(getattr(self, name), f"{self.corner}: {name}")
            if value.shape != size:
                raise ModelError(f"{self.corner}: {name} has shape {value.shape}, not {size}")
            setattr(self, name, value if size else float(value))
        for name in ("r1_code", "r2_code", "taps", "gain", "n_code", "v_eb_code"):
            if np.any(np.asarray(getattr(self, name)) <= 0):
                raise ModelError(f"{self.corner}: {name} must be positive")


SHAPES = {
    "supply": (), "n": (4,), "n_code": (CODES,), "v_eb": (3,), "v_eb_code": (CODES,), "offset": (3,),
    "r1_code": (CODES,), "r1_tc": (2,), "r2_code": (CODES,), "r2_tc": (2,), "taps": (), "taps_tc": (2,),
    "a": (3,), "b": (3,), "gain": (BRANCHES,), "gain_tc": (2,), "gain_out": (), "gm_over_i": (3,), "line": (3,),
    "noise_sum_pct": (), "noise_mirror_pct": (), "noise_branch_pct": (),
}

# Flat names, as the model bench prints them and the parameters file holds them
FLAT = {
    "supply": ["supply_v"], "n": ["n_c0", "n_c1", "n_c2", "n_c3"], "n_code": [f"n_k{code:02d}" for code in range(CODES)],
    "v_eb": ["veb_v_c0", "veb_v_c1", "veb_v_c2"], "v_eb_code": [f"veb_v_k{code:02d}" for code in range(CODES)],
    "offset": ["offset_v_c0", "offset_v_c1", "offset_v_c2"],
    "r1_code": [f"r1_ohm_k{code:02d}" for code in range(CODES)], "r1_tc": ["r1_tc1", "r1_tc2"],
    "r2_code": [f"r2_ohm_k{code:02d}" for code in range(CODES)], "r2_tc": ["r2_tc1", "r2_tc2"],
    "taps": ["taps_ohm"], "taps_tc": ["taps_tc1", "taps_tc2"],
    "a": ["a_c0", "a_c1", "a_c2"], "b": ["b_c0", "b_c1", "b_c2"],
    "gain": [f"gain_t{branch}" for branch in range(BRANCHES)], "gain_tc": ["gain_tc1", "gain_tc2"],
    "gain_out": ["gain_out_per_v"], "gm_over_i": ["gm_over_i_c0", "gm_over_i_c1", "gm_over_i_c2"],
    "line": ["line_per_v_c0", "line_per_v_c1", "line_per_v_c2"],
    "noise_sum_pct": ["noise_sum_pct"], "noise_mirror_pct": ["noise_mirror_pct"], "noise_branch_pct": ["noise_branch_pct"],
}
NAMES = ["code"] + [name for names in FLAT.values() for name in names]


def to_flat(parameters):
    flat = {"code": float(parameters.code)}
    for attribute, names in FLAT.items():
        flat.update(zip(names, np.ravel(getattr(parameters, attribute))))
    return flat


def from_flat(corner, flat):
    missing = [name for name in NAMES if name not in flat]
    if missing:
        raise ModelError(f"{corner}: no {', '.join(missing[:5])}{' and more' if len(missing) > 5 else ''}")
    code = flat["code"]
    if code != round(code):
        raise ModelError(f"{corner}: code {code} is not a whole number")
    values = {attribute: [flat[name] for name in names] for attribute, names in FLAT.items()}
    values = {attribute: value if SHAPES[attribute] else value[0] for attribute, value in values.items()}
    return Parameters(corner=corner, code=int(round(code)), **values)


# Parameters file: one row a parameter, one column a corner, behind one comment line

def write_parameters(path, corners, note):
    path = Path(path)
    flats = [to_flat(parameters) for parameters in corners]
    with path.open("w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["parameter"] + [parameters.corner for parameters in corners])
        for name in NAMES:
            writer.writerow([name] + [f"{flat[name]:.9g}" for flat in flats])


def read_parameters(path=PARAMETERS):
    """Parameters of every corner in the file, by corner name, and its comment line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror or error}") from None
    if not lines or not lines[0].startswith("#"):
        raise ModelError(f"{path}: no comment line at the top")
    rows = list(csv.reader(lines[1:]))
    if not rows or not rows[0] or rows[0][0] != "parameter" or len(rows[0]) < 2:
        raise ModelError(f"{path}: the header is not 'parameter' and corner names")
    corners = rows[0][1:]
    if len(set(corners)) != len(corners):
        raise ModelError(f"{path}: a corner appears twice")
    flats = {corner: {} for corner in corners}
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != len(corners) + 1:
            raise ModelError(f"{path}:{number}: {len(row)} fields, not {len(corners) + 1}")
        name = row[0]
        if name not in NAMES or name in flats[corners[0]]:
            raise ModelError(f"{path}:{number}: unknown or repeated parameter '{name}'")
        for corner, text in zip(corners, row[1:]):
            try:
                flats[corner][name] = float(text)
            except ValueError:
                raise ModelError(f"{path}:{number}: '{text}' is not a number") from None
    return {corner: from_flat(corner, flat) for corner, flat in flats.items()}, lines[0][1:].strip()


FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_log(path):
    """The parameters that one model bench run printed, as 'name = value' lines of its log."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror or error}") from None
    flat = {}
    for number, line in enumerate(lines, start=1):
        match = FIGURE.match(line)
        if not match or match[1] not in NAMES:
            continue
        if match[1] in flat:
            raise ModelError(f"{path}:{number}: {match[1]} printed twice")
        try:
            flat[match[1]] = float(match[2])
        except ValueError:
            raise ModelError(f"{path}:{number}: '{match[2]}' is not a number") from None
    return flat


# Die: mismatch as relative shifts of the terms at 27 C

@dataclass
class Die:
    label: str = "nominal"
    ptat_ratio: float = 0.0      # a I_P scaled alike at every temperature
    ptat_offset: float = 0.0     # an offset voltage beside n V_T ln(K), its share at 27 C
    ctat_ratio: float = 0.0
    ctat_offset: float = 0.0     # an offset voltage beside V_EB at NR2, its share at 27 C
    common: float = 0.0          # every tail alike
    branch: np.ndarray = field(default_factory=lambda: np.zeros(BRANCHES))   # each tail's own, at 27 C


# Model

def resistances(parameters, temperature, code):
    delta = np.asarray(temperature, dtype=float) - ROOM
    r1 = parameters.r1_code[code] * (1 + parameters.r1_tc[0] * delta + parameters.r1_tc[1] * delta**2)
    r2 = parameters.r2_code[code] * (1 + parameters.r2_tc[0] * delta + parameters.r2_tc[1] * delta**2)
    taps = parameters.taps * (1 + parameters.taps_tc[0] * delta + parameters.taps_tc[1] * delta**2)
    return r1, parallel(r2, taps)


def slope_and_v_eb(parameters, temperature, code):
    """n and V_EB at the given code. V_EB moves with the code as V_T ln of the pnp's PTAT feed."""
    chosen = parameters.code
    n = polynomial(parameters.n, temperature) * parameters.n_code[code] / parameters.n_code[chosen]
    kelvin = (np.asarray(temperature, dtype=float) + KELVIN) / (ROOM + KELVIN)
    v_eb = polynomial(parameters.v_eb, temperature) + (parameters.v_eb_code[code] - parameters.v_eb_code[chosen]) * kelvin
    return n, v_eb


def r2_voltage(parameters, temperature, code=None):
    """V_EB and the amplifier's offset at NR2, which the CTAT loop puts across R2."""
    code = parameters.code if code is None else code
    _, v_eb = slope_and_v_eb(parameters, temperature, code)
    return v_eb + polynomial(parameters.offset, temperature)


def core_currents(parameters, temperature, code=None, die=None):
    """I_P and I_C at the corner's supply, with a die's mismatch."""
    code = parameters.code if code is None else code
    die = die or Die()
    r1, r2 = resistances(parameters, temperature, code)
    n, _ = slope_and_v_eb(parameters, temperature, code)
    v_r2 = r2_voltage(parameters, temperature, code)
    i_p = ptat_current(n, temperature, r1)
    i_c = ctat_current(v_r2, r2)

    # an offset voltage keeps its 27 C size, so its share goes as 1 / V
    room_n, _ = slope_and_v_eb(parameters, ROOM, code)
    room_v_r2 = r2_voltage(parameters, ROOM, code)
    v_r1 = n * thermal_voltage(temperature)
    room_v_r1 = room_n * thermal_voltage(ROOM)
    i_p = i_p * (1 + die.ptat_ratio) * (1 + die.ptat_offset * room_v_r1 / v_r1)
    i_c = i_c * (1 + die.ctat_ratio) * (1 + die.ctat_offset * room_v_r2 / v_r2)
    return i_p, i_c


def shares(parameters, temperature, code=None):
    """a I_P and b I_C of a die without mismatch."""
    i_p, i_c = core_currents(parameters, temperature, code)
    return polynomial(parameters.a, temperature) * i_p, polynomial(parameters.b, temperature) * i_c


def tails(parameters, temperature, supply=None, code=None, hold=HOLD, die=None):
    """Each tail in A, shaped like the broadcast of temperature, supply and hold, plus one axis of four."""
    die = die or Die()
    temperature, supply, hold = np.broadcast_arrays(
        np.asarray(temperature, dtype=float), np.asarray(parameters.supply if supply is None else supply, dtype=float),
        np.asarray(hold, dtype=float))
    i_p, i_c = core_currents(parameters, temperature, code, die)
    a = polynomial(parameters.a, temperature)
    b = polynomial(parameters.b, temperature)

    delta = temperature - ROOM
    gain = 1 + parameters.gain_tc[0] * delta + parameters.gain_tc[1] * delta**2
    gain = gain * (1 + parameters.gain_out * (hold - HOLD)) * (1 + die.common)
    scale = polynomial(parameters.gm_over_i, temperature) / polynomial(parameters.gm_over_i, ROOM)
    gain = gain[..., None] * parameters.gain * (1 + np.multiply.outer(scale, np.asarray(die.branch, dtype=float)))

    line = 1 + polynomial(parameters.line, temperature) * (supply - parameters.supply)
    return tail_current(gain, a[..., None], i_p[..., None], b[..., None], i_c[..., None]) * line[..., None]


def code_sums(parameters, die=None):
    """Summed four tails at every code, 27 C, 1.8 V, tails at 0.85 V."""
    return np.array([tails(parameters, ROOM, NOMINAL_SUPPLY, code, HOLD, die).sum() for code in range(CODES)])


def choose_code(sums):
    return trim.choose_code(lambda trial: sums[trial])


# Model against transistors

def difference_pct(model, transistors):
    """(model - transistors) / transistors x 100, element by element."""
    model = _finite(model, "model currents")
    transistors = _finite(transistors, "transistor currents")
    if model.shape != transistors.shape:
        raise ModelError(f"model {model.shape} and transistors {transistors.shape} differ in shape")
    if np.any(transistors <= 0):
        raise ModelError("a transistor current is not positive")
    return (model / transistors - 1) * 100


def difference_extremes(model, transistors):
    """Largest positive and most negative difference of each branch over the sweep, in %."""
    differences = difference_pct(model, transistors).reshape(-1, BRANCHES)
    return differences.max(axis=0), differences.min(axis=0)


def worst_drift_ppm(temperatures, currents):
    """Box-method drift of the worst branch over one sweep shaped (points, branches), in ppm/C."""
    currents = _finite(currents, "branch currents")
    if currents.ndim != 2 or currents.shape[1] != BRANCHES:
        raise ModelError(f"currents of shape {currents.shape} are not {BRANCHES} branches over a sweep")
    if np.any(currents <= 0):
        raise ModelError("a branch current is not positive")
    try:
        return float(np.max(trim.drift_ppm(temperatures, currents)))
    except trim.MeasureError as error:
        raise ModelError(str(error)) from None


# Mismatch from the contributors of the untrimmed tail

# Groups by the term that their draw moves. An offset voltage in the core's pair or in the
# amplifier adds to the voltage across R1 or R2, so its share changes with that voltage.
KINDS = [
    ("mirror_outputs", "branch"), ("mirror_output_cascodes", "branch"),
    ("mirror_", "common"), ("sum_cascode", "common"), ("ibias_", "common"),
    ("core_m1", "ptat_offset"), ("core_m2", "ptat_offset"),
    ("core_", "ptat_ratio"), ("a_copies", "ptat_ratio"), ("ncasn_", "ptat_ratio"), ("pcas_", "ptat_ratio"),
    ("r1_", "ptat_ratio"),
    ("amp_", "ctat_offset"), ("pnp_feed", "ctat_ratio"), ("pnp", "ctat_offset"), ("pass", "ctat_ratio"),
    ("b_copies", "ctat_ratio"), ("tap_", "ctat_ratio"), ("r2_", "ctat_ratio"),
]


def kind(group):
    for prefix, name in KINDS:
        if group.startswith(prefix):
            return name
    raise ModelError(f"mismatch group {group} moves no term of the model")


@dataclass
class Spread:
    """Each group's sensitivity (% of the tail per unit) and sigma, with its kind."""
    names: list
    kinds: list
    sensitivity: np.ndarray
    sigma: np.ndarray            # of one draw: the group, or one tail's share of a branch group

    @classmethod
    def from_table(cls, path=CONTRIBUTORS):
        try:
            rows = mismatch.read_table(path)
        except (mismatch.MismatchError, OSError) as error:
            raise ModelError(str(error)) from None
        names, kinds, sensitivity, sigma = [], [], [], []
        for row in rows:
            names.append(row.group)
            kinds.append(kind(row.group))
            sensitivity.append(row.sensitivity)
            if kinds[-1] == "branch":
                if row.units % BRANCHES:
                    raise ModelError(f"{row.group} has {row.units} units, not a whole number for each of {BRANCHES} tails")
                sigma.append(mismatch.group_sigma(row.unit_sigma, row.units // BRANCHES))
            else:
                sigma.append(row.sigma)
        return cls(names, kinds, np.array(sensitivity), np.array(sigma))

    def _common(self):
        return np.array([name != "branch" for name in self.kinds])

    def mean_sigma_pct(self):
        """Sigma of the mean of the four tails, in %."""
        contribution = self.sensitivity * self.sigma
        common = self._common()
        return math.sqrt(np.sum(contribution[common] ** 2) + np.sum(contribution[~common] ** 2) / BRANCHES)

    def branch_sigma_pct(self):
        """Sigma of one tail's own part, in %."""
        contribution = self.sensitivity * self.sigma
        return math.sqrt(np.sum(contribution[~self._common()] ** 2))

    def die(self, parameters, shifts, label):
        """A die from the shifts of every group, in % of the tail; branch groups give four shifts each."""
        ptat, ctat = shares(parameters, ROOM)
        share = {"ptat_ratio": (ptat + ctat) / ptat, "ptat_offset": (ptat + ctat) / ptat,
                 "ctat_ratio": (ptat + ctat) / ctat, "ctat_offset": (ptat + ctat) / ctat, "common": 1.0}
        values = {name: 0.0 for name in share}
        branch = np.zeros(BRANCHES)
        for name, shift in zip(self.kinds, shifts):
            if name == "branch":
                branch = branch + np.asarray(shift) / 100
            else:
                values[name] += float(shift) / 100 * share[name]
        return Die(label=label, branch=branch, **values)

    def draw(self, parameters, count, seed):
        """count dies, the same draws for every corner with the same seed."""
        generator = np.random.default_rng(seed)
        dies = []
        for index in range(count):
            shifts = [self.sensitivity[group] * self.sigma[group] * generator.standard_normal(BRANCHES if name == "branch" else None)
                      for group, name in enumerate(self.kinds)]
            dies.append(self.die(parameters, shifts, f"{parameters.corner}_m{index:04d}"))
        return dies

    def sigma_die(self, parameters, sigmas, label):
        """The likeliest die whose tail 0 sits sigmas away, every group drawn in proportion to its contribution."""
        contribution = self.sensitivity * self.sigma
        total = math.sqrt(np.sum(contribution**2))
        shifts = []
        for group, name in enumerate(self.kinds):
            shift = sigmas * contribution[group] ** 2 / total
            shifts.append(np.r_[shift, np.zeros(BRANCHES - 1)] if name == "branch" else shift)
        return self.die(parameters, shifts, label)


# Resistor corners and the direction that costs trim reach
THREE_SIGMA = {"ss_cold": ("r3sigma_high", -3.0), "ff_hot": ("r3sigma_low", 3.0)}


def population(parameters, spread, count, seed):
    dies = spread.draw(parameters, count, seed)
    if parameters.corner in THREE_SIGMA:
        suffix, sigmas = THREE_SIGMA[parameters.corner]
        dies.append(spread.sigma_die(parameters, sigmas, f"{parameters.corner}_{suffix}"))
    return dies


# Trim table for the logic bench

def threshold_pa():
    return round(trim.threshold() * 1e12)


def table_line(label, sums_pa):
    sums_pa = [int(value) for value in sums_pa]
    if len(sums_pa) != CODES or not re.fullmatch(r"\S+", label):
        raise ModelError(f"a table line needs one word and {CODES} sums, not '{label}' and {len(sums_pa)}")
    code = trim.choose_code(lambda trial: sums_pa[trial] / 1e12)
    return f"{label} {code} " + " ".join(str(value) for value in sums_pa)


def write_trim_table(path, parameters_path=PARAMETERS, count=100, seed=1, contributors=CONTRIBUTORS):
    corners, note = read_parameters(parameters_path)
    spread = Spread.from_table(contributors)
    lines = [f"# written by reuref.model.write_trim_table (python3 -m reuref.model table) from {Path(parameters_path).name}: {note}",
             f"# {count} mismatch draws a corner (seed {seed}) and the three-sigma dies at the resistor corners",
             f"# LABEL CODE S0 .. S{CODES - 1}: summed four tails in pA at 27 C and 1.8 V, tails at 0.85 V",
             f"threshold_pA {threshold_pa()}"]
    for corner in corners.values():
        for die in population(corner, spread, count, seed):
            lines.append(table_line(die.label, np.rint(code_sums(corner, die) * 1e12)))
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines) - 4


def read_trim_table(path):
    """(threshold in pA, [(label, code, sums)]) of a trim table, checking each line's code."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or not re.fullmatch(r"threshold_pA \d+", lines[0]):
        raise ModelError(f"{path}: the first line is not 'threshold_pA N'")
    threshold = int(lines[0].split()[1])
    dies = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != CODES + 2 or not all(re.fullmatch(r"\d+", word) for word in words[1:]):
            raise ModelError(f"{path}: not a die line: {line}")
        code, sums = int(words[1]), [int(word) for word in words[2:]]
        if table_line(words[0], sums) != line:
            raise ModelError(f"{path}: {words[0]} has code {code}, not the rule's")
        dies.append((words[0], code, sums))
    return threshold, dies


# After-trim error over temperature, supply and tail voltage

TEMPERATURES = np.r_[np.arange(trim.COLD, trim.HOT + 1, 5.0), ROOM]
SUPPLIES = (1.62, 1.8, 1.98)
HOLDS = (0.5, HOLD, 1.2)


def trimmed_errors(parameters, die):
    """The chosen code and each tail's highest and lowest error in % over the grid."""
    code = choose_code(code_sums(parameters, die))
    temperature, supply, hold = np.meshgrid(TEMPERATURES, SUPPLIES, HOLDS, indexing="ij")
    currents = tails(parameters, temperature, supply, code, hold, die)
    errors = trim.branch_error_pct(currents.reshape(-1, BRANCHES))
    return code, errors.max(axis=0), errors.min(axis=0)


LIMIT = 5.0


def yield_report(parameters_path=PARAMETERS, count=1000, seed=1, contributors=CONTRIBUTORS):
    corners, note = read_parameters(parameters_path)
    spread = Spread.from_table(contributors)
    rows = []
    for corner in corners.values():
        results = [(die.label,) + trimmed_errors(corner, die) for die in population(corner, spread, count, seed)]
        rows.append((corner.corner, results))
    return note, rows


# Delay of the vector modulator

# Measured for the whole timing generator in "A Si/SiGe HBT Timing Generator IC for High-Bandwidth
# Impulse Radio Applications", section Experimental Results
MEASURED_DRIFT = 20e-12
MEASURED_SPREAD = 50e-12

CLOCK = 2e9
HARMONICS = {1: 1.0, 3: 0.01, 5: 0.01}     # odd harmonics 40 dB under the fundamental
PHASES = np.arange(256) * 2 * math.pi / 256


def harmonic_phasors(phase, gain_i, gain_q, harmonics):
    """Each harmonic of g_I cos(phi) I(t) + g_Q sin(phi) Q(t), Q being I a quarter period later."""
    return {order: amplitude * (gain_i * np.cos(phase) + gain_q * np.sin(phase) * np.exp(-1j * order * math.pi / 2))
            for order, amplitude in harmonics.items()}


def delay_error(phase, gain_i, gain_q, reference=(1.0, 1.0), harmonics=None, clock=CLOCK):
    """Zero-crossing shift in s from the reference gains to (gain_i, gain_q) at each programmed phase.

    Delta T ~ sum a_n theta_n / sum a_n n omega, with a_n the output amplitude of harmonic n and
    theta_n its phase change. A later crossing is positive.
    """
    harmonics = HARMONICS if harmonics is None else harmonics
    omega = 2 * math.pi * clock
    before = harmonic_phasors(np.asarray(phase, dtype=float), *reference, harmonics)
    after = harmonic_phasors(np.asarray(phase, dtype=float), gain_i, gain_q, harmonics)
    numerator = sum(np.abs(before[order]) * -np.angle(after[order] / before[order]) for order in harmonics)
    denominator = sum(np.abs(before[order]) * order * omega for order in harmonics)
    return numerator / denominator


def quadrature_gains(currents):
    """I gain from tails 0 and 1, Q gain from tails 2 and 3, each as the mean of its pair."""
    currents = np.asarray(currents, dtype=float)
    return currents[..., 0:2].mean(axis=-1), currents[..., 2:4].mean(axis=-1)


def delay_figures(parameters, dies):
    """Worst delay drift from 27 C over -20 to 85 C, and the spread between dies at 27 C, both in s."""
    drift, at_room = [], []
    for die in dies:
        code = choose_code(code_sums(parameters, die))
        currents = tails(parameters, TEMPERATURES, NOMINAL_SUPPLY, code, HOLD, die)
        gain_i, gain_q = quadrature_gains(currents)
        room = list(TEMPERATURES).index(ROOM)
        reference = (gain_i[room], gain_q[room])
        drift.append(np.max(np.abs(delay_error(PHASES, gain_i[:, None], gain_q[:, None], reference))))
        at_room.append(delay_error(PHASES, gain_i[room] / gain_q[room], 1.0))
    at_room = np.array(at_room)
    return max(drift), float(np.max(at_room.max(axis=0) - at_room.min(axis=0)))


def jitter(parameters, clock=CLOCK):
    """rms delay noise from each tail's own noise, which the I/Q ratio does not cancel, at 45 degrees."""
    ratio_noise = parameters.noise_branch_pct / 100
    return 0.5 * ratio_noise / (2 * math.pi * clock)


# Command line

def _table(arguments):
    count = write_trim_table(arguments.path)
    print(f"{count} dies written to {arguments.path}")


def commit():
    """The commit of the netlists, marked when the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        changed = subprocess.run(["git", "status", "--porcelain", "netlist", "layout"], cwd=ROOT,
                                 capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return head.stdout.strip() + (" with local changes to netlist/ or layout/" if changed.stdout.strip() else "")


def _parameters(arguments):
    run = Path(arguments.run)
    found = []
    for corner in arguments.corners.split(","):
        log = run / "spec/model" / corner / "command.log"
        found.append(from_flat(corner, read_log(log)))
    note = (f"generated by make model-parameters (python3 -m reuref.model parameters) from the model bench logs of "
            f"'{arguments.command}', netlists of commit {commit()}, reuref_ptat and reuref_mirror extracted")
    write_parameters(arguments.output, found, note)
    print(f"{len(NAMES)} parameters at {', '.join(parameters.corner for parameters in found)} written to {arguments.output}")


def _yield(arguments):
    note, rows = yield_report(count=arguments.count, seed=arguments.seed)
    print(f"model, parameters from {note}")
    print(f"{arguments.count} mismatch draws a corner, seed {arguments.seed}, after-trim error over "
          f"{trim.COLD:g} to {trim.HOT:g} C, 1.62 to 1.98 V and tails at 0.5 to 1.2 V")
    print("corner   dies  failing  lowest_pct  highest_pct  codes     lowest die, highest die")
    for corner, results in rows:
        lowest = min(results, key=lambda result: result[3].min())
        highest = max(results, key=lambda result: result[2].max())
        failing = sum(result[2].max() > LIMIT or result[3].min() < -LIMIT for result in results)
        codes = [result[1] for result in results]
        print(f"{corner:8s} {len(results):5d} {failing:8d} {lowest[3].min():11.2f} {highest[2].max():12.2f}  "
              f"{min(codes):2d} to {max(codes):2d}  {lowest[0]}, {highest[0]}")
    for corner, results in rows:
        for label, code, highest, lowest in results:
            if "sigma" in label:
                print(f"{label}: code {code}, error {lowest.min():.2f} to {highest.max():.2f}%")


def _delay(arguments):
    corners, note = read_parameters()
    spread = Spread.from_table()
    print(f"model, parameters from {note}")
    print(f"{CLOCK / 1e9:g} GHz clock, harmonics 3 and 5 at -40 dB, {len(PHASES)} programmed phases, "
          f"I from tails 0 and 1, Q from tails 2 and 3, {arguments.count} dies a corner (seed {arguments.seed})")
    for corner in corners.values():
        drift, spread_between = delay_figures(corner, population(corner, spread, arguments.count, arguments.seed))
        print(f"{corner.corner}: drift from 27 C {drift * 1e12:.4f} ps, spread between dies {spread_between * 1e12:.3f} ps, "
              f"jitter {jitter(corner) * 1e12:.4f} ps rms")
    print(f"measured for the whole timing generator: drift {MEASURED_DRIFT * 1e12:g} ps over 0 to 60 C, "
          f"{MEASURED_SPREAD * 1e12:g} ps between devices")


def _mismatch(arguments):
    spread = Spread.from_table()
    print(f"sigma of the mean tail {spread.mean_sigma_pct():.3f}%, of a tail's own part {spread.branch_sigma_pct():.3f}%")
    generator = np.random.default_rng(arguments.seed)
    worst = []
    for _ in range(arguments.runs):
        own = spread.branch_sigma_pct() * generator.standard_normal((30, BRANCHES))
        pairs = np.abs(own[:, :, None] - own[:, None, :])
        worst.append(pairs.max())
    print(f"worst pair over 30 samples: median {np.median(worst):.3f}%, 10 to 90% {np.percentile(worst, 10):.3f} "
          f"to {np.percentile(worst, 90):.3f}% ({arguments.runs} runs, seed {arguments.seed})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m reuref.model")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="write the trim table of the logic bench")
    table.add_argument("path")
    table.set_defaults(handler=_table)
    parameters = commands.add_parser("parameters", help="collect the model bench's parameters from a signoff run")
    parameters.add_argument("run")
    parameters.add_argument("output")
    parameters.add_argument("--corners", default=",".join(CORNERS))
    parameters.add_argument("--command", required=True, help="the signoff command that made the run")
    parameters.set_defaults(handler=_parameters)
    after_trim = commands.add_parser("yield", help="after-trim error of mismatch draws at every corner")
    after_trim.add_argument("--count", type=int, default=1000)
    after_trim.add_argument("--seed", type=int, default=1)
    after_trim.set_defaults(handler=_yield)
    delay = commands.add_parser("delay", help="delay drift and spread of the vector modulator")
    delay.add_argument("--count", type=int, default=1000)
    delay.add_argument("--seed", type=int, default=1)
    delay.set_defaults(handler=_delay)
    spread = commands.add_parser("mismatch", help="the model's mismatch against the mismatch run")
    spread.add_argument("--runs", type=int, default=1000)
    spread.add_argument("--seed", type=int, default=1)
    spread.set_defaults(handler=_mismatch)
    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except (ModelError, trim.MeasureError, OSError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()

"""Mismatch contributors of the mean tail: sensitivities, group sigmas and their sum."""

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from reuref import checks


class MismatchError(ValueError):
    pass


def _finite(values, what):
    return checks.finite(values, what, MismatchError)


# Sensitivity of the mean tail

def sensitivity(base, moved, step):
    """S = (I_moved / I_base - 1) x 100 / step, in % of the tail per unit of step (mV, or % of a value)."""
    base, moved, step = (float(_finite(value, "tails and step")) for value in (base, moved, step))
    if base <= 0 or step == 0:
        raise MismatchError(f"base tail {base:g} A or step {step:g} can't give a sensitivity")
    return (moved / base - 1) * 100 / step


# Sigma of a unit and of a group

def equivalent_offsets(currents, moved_currents, step):
    """Each unit's draw as the offset of its moved terminal that gives the same current.

    e_i = (I_i - mean(I)) / g, with g = mean((I_moved,i - I_i) / step) over the units.
    """
    currents = _finite(currents, "unit currents")
    moved_currents = _finite(moved_currents, "moved unit currents")
    if currents.shape != moved_currents.shape or currents.size < 3:
        raise MismatchError(f"{currents.size} and {moved_currents.size} unit currents, three or more of each needed")
    slope = np.mean((moved_currents - currents) / float(step))
    if slope == 0:
        raise MismatchError("the step did not move the units")
    return (currents - currents.mean()) / slope


def unit_sigma(draws):
    """Sample standard deviation of one unit's draws."""
    draws = _finite(draws, "draws")
    if draws.size < 3:
        raise MismatchError(f"{draws.size} draws, three or more needed")
    return float(np.std(draws, ddof=1))


def relative_sigma_pct(values):
    """sigma(x) / mean(x) x 100, for a unit's resistance."""
    values = _finite(values, "values")
    if np.any(values <= 0):
        raise MismatchError("values must be positive")
    return unit_sigma(values) / float(values.mean()) * 100


def group_sigma(sigma, units):
    """Sigma of the mean of n independent units: sigma / sqrt(n)."""
    if int(units) != units or units < 1:
        raise MismatchError(f"{units} units")
    return float(sigma) / math.sqrt(units)


def contribution(sensitivity, sigma):
    """One group's sigma of the mean tail, in %: S x sigma_group."""
    return float(sensitivity) * float(sigma)


def rss(contributions):
    """sqrt(sum c_i^2) over independent groups."""
    return float(np.sqrt(np.sum(_finite(contributions, "contributions") ** 2)))


# Contributor table

@dataclass
class Contributor:
    group: str
    units: int
    unit: str
    terminal: str
    unit_sigma: float
    sigma: float
    sigma_unit: str
    sensitivity: float
    sensitivity_unit: str
    contribution: float


def ranked(rows):
    """Largest contribution first, by magnitude."""
    return sorted(rows, key=lambda row: abs(row.contribution), reverse=True)


FIELDS = ["group", "units", "unit", "terminal", "unit_sigma", "sigma", "sigma_unit", "sensitivity", "sensitivity_unit",
          "contribution_pct"]


def write_table(path, rows, note):
    """CSV of the contributors, largest first, behind one comment line."""
    path = Path(path)
    with path.open("w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(FIELDS)
        for row in ranked(rows):
            writer.writerow([row.group, row.units, row.unit, row.terminal, f"{row.unit_sigma:.5g}", f"{row.sigma:.5g}",
                             row.sigma_unit, f"{row.sensitivity:.5g}", row.sensitivity_unit, f"{row.contribution:.5g}"])


def read_table(path):
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise MismatchError(f"{path}: no comment line at the top")
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header != FIELDS:
        raise MismatchError(f"{path}: header {header}, not {FIELDS}")
    rows = []
    for number, fields in enumerate(reader, start=3):
        if len(fields) != len(FIELDS):
            raise MismatchError(f"{path}:{number}: {len(fields)} fields, not {len(FIELDS)}")
        try:
            row = Contributor(fields[0], int(fields[1]), fields[2], fields[3], float(fields[4]), float(fields[5]),
                              fields[6], float(fields[7]), fields[8], float(fields[9]))
        except ValueError as error:
            raise MismatchError(f"{path}:{number}: {error}") from None
        _finite([row.unit_sigma, row.sigma, row.sensitivity, row.contribution], f"{path}:{number}")
        rows.append(row)
    if not rows:
        raise MismatchError(f"{path}: no contributors")
    return rows


# Mismatch run

SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


def read_samples(path, row, count):
    """The values of one [[spec]] row in signoff's values.csv, one for each of samples 1 to count."""
    path = Path(path)
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MismatchError(f"{path}: no row, where and value columns")
        for line in reader:
            if line["row"] != row:
                continue
            match = SAMPLE.match(line["where"] or "")
            if not match:
                raise MismatchError(f"{path}: '{line['where']}' is not a sample")
            sample = int(match[2])
            if sample in found:
                raise MismatchError(f"{path}: sample {sample} appears twice")
            try:
                found[sample] = float(line["value"])
            except (TypeError, ValueError):
                raise MismatchError(f"{path}: sample {sample} reads '{line['value']}'") from None
    if sorted(found) != list(range(1, count + 1)):
        raise MismatchError(f"{path}: row {row} has samples {sorted(found)}, not 1 to {count}")
    return _finite([found[sample] for sample in sorted(found)], f"{path}: samples of {row}")


def spread_pct(values):
    """sigma / mean x 100 over the samples of a mismatch run."""
    return relative_sigma_pct(values)


# Netlists

def _block(text, cell):
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell.lower()), None)
    if start is None:
        raise MismatchError(f"no subcircuit {cell}")
    end = next((index for index in range(start, len(lines)) if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise MismatchError(f"subcircuit {cell} has no .ends")
    return lines, start, end


def ports(text, cell):
    lines, start, _ = _block(text, cell)
    return [port.lower() for port in lines[start].split()[2:] if "=" not in port]


def nets(line):
    """Nodes of an instance line: the words between its name and its model, before any name=value."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise MismatchError(f"not an instance line: {line}")
    return words[1:-1]


def instances(text, cell):
    """Instance lines of a subcircuit by lower-case name."""
    lines, start, end = _block(text, cell)
    found = {}
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][0].isalpha():
            found[words[0].lower()] = line
    return found


def add_offset(text, cell, units, terminal, source):
    """A copy of the netlist with a 0 V source between the units' shared terminal net and that terminal.

    The new net is the old one plus the source, so stepping the source by +x raises the units'
    terminal by x against the rest of the circuit.
    """
    lines, start, end = _block(text, cell)
    wanted = {unit.lower() for unit in units}
    if not wanted:
        raise MismatchError("no units")
    shared = set()
    moved = set()
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or words[0].lower() not in wanted:
            continue
        nodes = nets(lines[index])
        if terminal >= len(nodes):
            raise MismatchError(f"{words[0]} has no terminal {terminal}")
        shared.add(nodes[terminal])
        words[1 + terminal] = f"{nodes[terminal]}_{source}"
        lines[index] = " ".join(words)
        moved.add(words[0].lower())
    if moved != wanted:
        raise MismatchError(f"{cell} has no unit {', '.join(sorted(wanted - moved))}")
    if len(shared) != 1:
        raise MismatchError(f"the units of {source} do not share one net: {', '.join(sorted(shared))}")
    net = shared.pop()
    lines.insert(end, f"V{source} {net}_{source} {net} dc 0")
    return "\n".join(lines) + "\n"


def flat_net(top_text, top, instance, cell_text, cell, net, outer):
    """The name that ngspice gives a net of a leaf cell inside the top instantiated as xdut.

    outer maps the top's ports to the fixture's nets; "0" is ground.
    """
    net = net.lower()
    leaf_ports = ports(cell_text, cell)
    if net not in leaf_ports:
        return f"xdut.{instance}.{net}"
    line = instances(top_text, top).get(instance.lower())
    if line is None:
        raise MismatchError(f"{top} has no instance {instance}")
    connected = nets(line)
    if len(connected) != len(leaf_ports):
        raise MismatchError(f"{instance} connects {len(connected)} nets to the {len(leaf_ports)} ports of {cell}")
    upper = connected[leaf_ports.index(net)].lower()
    top_ports = ports(top_text, top)
    if upper in top_ports:
        return outer[upper]
    return f"xdut.{upper}"

"""Power-down current of every device and of every leaf, run by signoff as a command bench."""

import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from reuref import figures  # noqa: E402
from reuref.figures import FigureError  # noqa: E402
from reuref.spice import errors as spice_errors  # noqa: E402

TOP = ROOT / "netlist/reuref.spice"
TOP_NAME = "reuref"
METERED = "reuref_metered"
DECK = "leakage.sp"
LOG = "leakage.log"
TRAN = "leakage_tran.txt"
PRINTED = "leakage_devices.txt"
DEVICES = "leakage_devices.csv"
CELLS = "leakage_cells.csv"
SOURCE = "leakage_source.txt"

# Timeline of the wake bench's first case: a power-up with PD high and a wake, then 100 us of
# power-down with the tails at 0.5 V and from halfway at 1.2 V, read in the wake bench's window.
RAMP_START = 1e-6
RAMP_TIME = 1e-6
EDGE = 2e-9
FALL = 7e-6
RISE = 22e-6
LOW_START = RISE + 1e-6
HIGH_START = RISE + 50e-6
READ_FROM = RISE + 95e-6
READ_TO = RISE + 99.5e-6
RUNNING_FROM = RISE - 2e-6
RUNNING_TO = RISE - 0.1e-6
HELD_HIGH = 1.2
HELD_TOLERANCE = 1e-3

# The meters are ideal, so the leaves add up to the supply to the solver's tolerance.
CLOSURE = 1e-3
CLOSURE_FLOOR = 1e-12

MOS_PARAMETERS = ("id", "ibd", "ibs", "isub", "igidl", "igisl")
PNP_PARAMETERS = ("ic", "ib", "ie")
TAILS = 4

# kit device families by model name
MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+")
RESISTOR_MODEL = re.compile(r"sky130_fd_pr__res_(high|xhigh)_po")
PNP_MODEL = re.compile(r"sky130_fd_pr__pnp_05v5_\w+")
CAPACITOR_MODEL = re.compile(r"sky130_fd_pr__cap_mim_\w+")
PRINT_LINE = re.compile(r"^\s*(@\S+)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    kind: str
    model: str
    path: str
    width: float = math.nan
    length: float = math.nan

    def vectors(self):
        """ngspice's name of each current that the bench reads, by parameter."""
        if self.kind == "mos":
            return {parameter: f"@m.{self.path}.m{self.model}[{parameter}]" for parameter in MOS_PARAMETERS}
        if self.kind == "pnp":
            return {parameter: f"@q.{self.path}.q{self.model}[{parameter}]" for parameter in PNP_PARAMETERS}
        if self.kind == "res":
            return {"i": f"@r.{self.path}.rbody[i]"}
        if self.kind == "r":
            return {"i": f"@r.{self.path}[i]"}
        raise BenchError(f"{self.cell} {self.name}: no currents for a device of kind {self.kind}")


@dataclass(frozen=True)
class Current:
    """One device's currents in power-down, in A: through it and into its bulk."""
    device: Device
    through: float
    bulk: float

    @property
    def largest(self):
        return max(abs(self.through), abs(self.bulk))


# Netlists

def logical_lines(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s(?:;|\$\s)", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BenchError(f"a continuation with nothing before it: {line.strip()}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, element lines)} of every subcircuit, names lower case."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            if current in found:
                raise BenchError(f"subcircuit {current} is defined twice")
            found[current] = ([port for port in words[2:] if "=" not in port], [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    return found


def _split_element(line):
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    return words[0], nodes, parameters


def _number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return math.nan


def top_instances(text, name=TOP_NAME):
    """(ports, [(instance, nodes, cell)]) of the top subcircuit."""
    cells = subcircuits(text)
    if name not in cells:
        raise BenchError(f"no subcircuit {name} in the top netlist")
    ports, lines = cells[name]
    instances = []
    for line in lines:
        instance, nodes, _ = _split_element(line)
        if instance[0].lower() != "x" or len(nodes) < 2:
            raise BenchError(f"{name}: '{line}' is not a leaf instance")
        instances.append((instance, nodes[:-1], nodes[-1].lower()))
    if not instances:
        raise BenchError(f"{name} holds no instances")
    return ports, instances


def devices(netlist_text, instances):
    """Every MOSFET, resistor and pnp of the leaves that the top instantiates, and the number of capacitors left out."""
    cells = subcircuits(netlist_text)
    found, capacitors = [], 0
    for instance, _, cell in instances:
        if cell not in cells:
            raise BenchError(f"no subcircuit {cell} in the netlist")
        for line in cells[cell][1]:
            name, nodes, parameters = _split_element(line)
            letter = name[0].lower()
            path = f"xdut.{instance}.{name}".lower()
            if letter == "c":
                capacitors += 1
                continue
            if letter == "r":
                found.append(Device(cell, name, "r", "", path))
                continue
            if letter != "x" or len(nodes) < 2:
                raise BenchError(f"{cell}: element '{line}' is of no kind that the bench reads")
            model = nodes[-1].lower()
            width, length = _number(parameters.get("w")), _number(parameters.get("l"))
            if MOS_MODEL.fullmatch(model):
                found.append(Device(cell, name, "mos", model, path, width, length))
            elif RESISTOR_MODEL.fullmatch(model):
                found.append(Device(cell, name, "res", model, path, width, length))
            elif PNP_MODEL.fullmatch(model):
                found.append(Device(cell, name, "pnp", model, path))
            elif CAPACITOR_MODEL.fullmatch(model):
                capacitors += 1
            else:
                raise BenchError(f"{cell}: {name} is a {model}, of no kind that the bench reads")
    if not found:
        raise BenchError("the leaves hold no devices")
    return found, capacitors


def metered_top(top_text, netlist_text):
    """The top rebuilt from its leaves, with a 0 V meter on each leaf's VDD and VSS.

    Returns the subcircuit's text and the meters as {leaf instance: {"vdd": source, "vss": source}}.
    """
    ports, instances = top_instances(top_text)
    cells = subcircuits(netlist_text)
    lines = [f".subckt {METERED} {' '.join(ports)}"]
    meters = {}
    for instance, nodes, cell in instances:
        if cell not in cells:
            raise BenchError(f"no subcircuit {cell} in the netlist")
        leaf_ports = [port.lower() for port in cells[cell][0]]
        if len(leaf_ports) != len(nodes):
            raise BenchError(f"{instance}: {len(nodes)} nodes for the {len(leaf_ports)} ports of {cell}")
        nodes = list(nodes)
        meters[instance.lower()] = {}
        for supply in ("vdd", "vss"):
            if supply not in leaf_ports:
                continue
            position = leaf_ports.index(supply)
            inner = f"{supply}_{instance.lower()}"
            source = f"vm{supply}_{instance.lower()}"
            # a meter reads positive for current into the leaf's VDD and out of its VSS
            if supply == "vdd":
                lines.append(f"{source} {nodes[position]} {inner} 0")
            else:
                lines.append(f"{source} {inner} {nodes[position]} 0")
            nodes[position] = inner
            meters[instance.lower()][supply] = f"v.xdut.{source}"
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
    lines.append(f".ends {METERED}")
    return "\n".join(lines) + "\n", instances, meters


# Deck

def bits(code):
    if not (isinstance(code, int) and 0 <= code < 16):
        raise BenchError(f"code {code!r} is not one of 0 to 15")
    return [(code >> bit) & 1 for bit in range(4)]


def meter_vectors(meters):
    return [f"i({source})" for leaf in meters.values() for source in leaf.values()]


def deck(header, netlist, top, meters, device_list, supply, code):
    lines = ["reuref power-down current of every device and leaf",
             f".include {header}", f".include {netlist}", "", top]

    lines.append("* 1 us supply ramp from 0 V, trim pins follow it")
    lines.append(f"Vsupply vdd 0 pwl(0 0 {RAMP_START:g} 0 {RAMP_START + RAMP_TIME:g} {supply:g})")
    for bit, level in enumerate(bits(code)):
        lines.append(f"Etrim{bit} trim{bit}_drive 0 vdd 0 {level}")
        lines.append(f"Rtrim{bit} trim{bit}_drive trim{bit} 1k")

    lines.append("* PD high at power-up, low for a wake, then high again")
    lines.append(f"Vpdwave pdwave 0 pwl(0 1 {FALL:g} 1 {FALL + EDGE:g} 0 {RISE:g} 0 {RISE + EDGE:g} 1)")
    lines.append("Bpd pd_drive 0 v = v(vdd) * v(pdwave)")
    lines.append("Rpd pd_drive pd 1k")

    lines.append("* tail loads, 50 ohm each to one held node, as in the wake bench")
    lines.append(f"Vheld held 0 pwl(0 0.85 {LOW_START:g} 0.85 {LOW_START + 100e-9:g} 0.5 {HIGH_START:g} 0.5 "
                 f"{HIGH_START + 100e-9:g} {HELD_HIGH:g})")
    for branch in range(TAILS):
        lines.append(f"Vhold{branch} hold{branch} held dc 0")
        lines.append(f"Rload{branch} hold{branch} iout{branch} 50")
    lines.append(f"xdut vdd 0 {' '.join(f'iout{branch}' for branch in range(TAILS))} "
                 f"{' '.join(f'trim{bit}' for bit in range(4))} pd {METERED}")

    saved = ["v(vdd)", "v(pd)", "v(held)", "i(vsupply)"] + [f"i(vhold{branch})" for branch in range(TAILS)]
    saved += meter_vectors(meters)
    lines.append(".save " + " ".join(saved))
    lines.append(".option method=trap xmu=0.45")

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 10n {READ_TO:g} 0 100n", f"wrdata {TRAN} {' '.join(saved)}"]

    # Device currents at the last time point, read from the devices themselves
    redirect = ">"
    for device in device_list:
        lines.append(f"print {' '.join(device.vectors().values())} {redirect} {PRINTED}")
        redirect = ">>"
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Reading the run

def read_prints(text, expected):
    """{vector: value} from ngspice's print lines, exactly the expected vectors, each once."""
    expected = set(expected)
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = PRINT_LINE.match(line)
        if not match:
            raise BenchError(f"line {number} is not 'vector = value': {line.strip()}")
        name, value = match[1].lower(), match[2]
        try:
            value = float(value)
        except ValueError:
            raise BenchError(f"line {number}: {value} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"line {number}: {name} is {value}")
        if name not in expected:
            raise BenchError(f"line {number}: {name} was not asked for")
        if name in found:
            raise BenchError(f"line {number}: {name} appears twice")
        found[name] = value
    missing = sorted(expected - set(found))
    if missing:
        raise BenchError(f"{len(missing)} device currents missing, the first {missing[0]}")
    return found


def currents(device_list, printed):
    """Each device's current through it and into its bulk, from the printed vectors."""
    result = []
    for device in device_list:
        values = {parameter: printed[vector.lower()] for parameter, vector in device.vectors().items()}
        if device.kind == "mos":
            bulk = sum(abs(values[parameter]) for parameter in ("ibd", "ibs", "isub", "igidl", "igisl"))
            result.append(Current(device, values["id"], bulk))
        elif device.kind == "pnp":
            result.append(Current(device, values["ie"], values["ib"]))
        else:
            result.append(Current(device, values["i"], 0.0))
    return result


@dataclass
class Window:
    supply: float
    tails: list
    leaves: dict


def check_run(table, supply):
    time = figures.column(table, "time")
    if abs(time[-1] - READ_TO) > 1e-3 * READ_TO:
        raise FigureError(f"the run ends at {time[-1]:g} s, not {READ_TO:g} s")
    pd, vdd = figures.column(table, "v(pd)"), figures.column(table, "v(vdd)")
    wake = (FALL + RISE) / 2
    if not figures.value_at(time, pd, wake) < 0.5 * figures.value_at(time, vdd, wake):
        raise FigureError(f"PD is not low at {wake:g} s, in the wake")
    _, read_pd = figures.window(time, pd, READ_FROM, READ_TO)
    _, read_vdd = figures.window(time, vdd, READ_FROM, READ_TO)
    _, read_held = figures.window(time, figures.column(table, "v(held)"), READ_FROM, READ_TO)
    if np.any(np.abs(read_vdd - supply) > HELD_TOLERANCE):
        raise FigureError(f"VDD is at {read_vdd.min():g} to {read_vdd.max():g} V in the window, not {supply:g} V")
    if np.any(read_pd < 0.9 * supply):
        raise FigureError("PD is not high throughout the window")
    if np.any(np.abs(read_held - HELD_HIGH) > HELD_TOLERANCE):
        raise FigureError(f"the tails' node is at {read_held.min():g} to {read_held.max():g} V in the window")

    # a circuit that never woke would read as frugal as one that went down properly
    running = [figures.mean_over(time, -figures.column(table, f"i(vhold{branch})"), RUNNING_FROM, RUNNING_TO)
               for branch in range(TAILS)]
    figures.running(running, "tails before PD rises")


def window_means(table, meters):
    time = figures.column(table, "time")

    def mean(name, sign=1.0):
        return figures.mean_over(time, sign * figures.column(table, name), READ_FROM, READ_TO)

    supply = mean("i(vsupply)", -1.0)
    tails = [mean(f"i(vhold{branch})", -1.0) for branch in range(TAILS)]
    leaves = {leaf: {supply_name: mean(f"i({source})") for supply_name, source in sources.items()}
              for leaf, sources in meters.items()}
    return Window(supply, tails, leaves)


def closure(window):
    """Sum of the leaves' VDD currents less the supply current, and whether it lies within the tolerance."""
    total = sum(leaf.get("vdd", 0.0) for leaf in window.leaves.values())
    difference = total - window.supply
    return difference, abs(difference) <= max(CLOSURE * abs(window.supply), CLOSURE_FLOOR)


def pd_current(window):
    """As the wake bench reads it: supply and outputs together."""
    return abs(window.supply + sum(window.tails))


def write_devices(path, current_list):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "device", "kind", "model", "w_um", "l_um", "through_a", "bulk_a"])
        for current in current_list:
            device = current.device
            writer.writerow([device.cell, device.name, device.kind, device.model, f"{device.width:g}",
                             f"{device.length:g}", f"{current.through:.9g}", f"{current.bulk:.9g}"])


def write_cells(path, instances, window):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["instance", "cell", "vdd_a", "vss_a"])
        for instance, _, cell in instances:
            leaf = window.leaves[instance.lower()]
            vdd = f"{leaf['vdd']:.9g}" if "vdd" in leaf else ""
            vss = f"{leaf['vss']:.9g}" if "vss" in leaf else ""
            writer.writerow([instance.lower(), cell, vdd, vss])
        writer.writerow(["supply", "", f"{window.supply:.9g}", ""])
        for branch, tail in enumerate(window.tails):
            writer.writerow([f"iout{branch}", "", "", f"{tail:.9g}"])


# Command bench

def environment():
    try:
        header, netlist, folder = (Path(os.environ[key]) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        supply = float(os.environ["SIGNOFF_VDD"])
        code_text = os.environ["SIGNOFF_CODE"]
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run this bench through signoff with a code") from None
    except ValueError as error:
        raise BenchError(f"SIGNOFF_VDD is not a number: {error}") from None
    code = _number(code_text)
    if not (math.isfinite(code) and code == round(code)):
        raise BenchError(f"SIGNOFF_CODE is {code_text}, not a whole code")
    for path in (header, netlist, TOP):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return header, netlist, folder, supply, int(round(code))


def write_source(path):
    """The commit and the netlists that differ from it, as the run found them, for the table's note."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        status = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--", "netlist"], cwd=ROOT,
                                check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"git: {error}") from None
    lines = [f"commit {commit}"] + [f"changed {line[3:]}" for line in status.splitlines() if line.strip()]
    path.write_text("\n".join(lines) + "\n")


def simulate(folder):
    with open(folder / LOG, "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    lines = (folder / LOG).read_text(errors="replace").splitlines()
    found = spice_errors(lines)
    if result.returncode != 0 or found:
        reason = found[0] if found else f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed: {reason} (see {folder / LOG})")


def main():
    header, netlist, folder, supply, code = environment()
    netlist_text = netlist.read_text()
    top, instances, meters = metered_top(TOP.read_text(), netlist_text)
    device_list, capacitors = devices(netlist_text, instances)

    (folder / DECK).write_text(deck(header, netlist, top, meters, device_list, supply, code))
    write_source(folder / SOURCE)
    simulate(folder)

    table = figures.read_table(folder / TRAN)
    check_run(table, supply)
    window = window_means(table, meters)
    difference, closed = closure(window)

    vectors = [vector for device in device_list for vector in device.vectors().values()]
    current_list = currents(device_list, read_prints((folder / PRINTED).read_text(), vectors))
    write_devices(folder / DEVICES, current_list)
    write_cells(folder / CELLS, instances, window)

    print(f"pd_current_ua = {pd_current(window) * 1e6:.6g}  supply and outputs, outputs at 1.2 V")
    print(f"supply_ua = {window.supply * 1e6:.6g}")
    for instance, _, cell in instances:
        leaf = window.leaves[instance.lower()]
        if "vdd" in leaf:
            print(f"leaf_vdd_na = {leaf['vdd'] * 1e9:.6g}  {cell}")
    print(f"leaf_closure_na = {difference * 1e9:.4g}  sum of the leaves' VDD less the supply")
    print(f"devices = {len(device_list)}  and {capacitors} capacitors, which carry no current at rest")
    largest = max(current_list, key=lambda current: current.largest)
    print(f"largest_device_na = {largest.largest * 1e9:.6g}  {largest.device.cell} {largest.device.name}")
    if not closed:
        raise BenchError(f"the leaves draw {difference * 1e9:.4g} nA more than the supply gives")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FigureError, OSError) as error:
        sys.exit(f"leakage bench failed: {error}")

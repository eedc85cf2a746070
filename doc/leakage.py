"""Power-down current table of devices and leaves, doc/leakage_table.rst, from runs of the leakage bench."""

import argparse
import csv
import importlib.util
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc/leakage_table.rst"
CORNER = "ff_hot"
CODES = (0, 15)
SHOWN = 15
SMALLEST_NA = 0.01

# The wake bench prints its figure to four digits and reads after a longer history of PD pulses.
WAKE_AGREEMENT = 0.01

LEAVES = ["reuref_startup", "reuref_ptat", "reuref_trim", "reuref_amp", "reuref_ctat", "reuref_sum", "reuref_mirror"]
DEVICE_COLUMNS = ["cell", "device", "kind", "model", "w_um", "l_um", "through_a", "bulk_a"]
CELL_COLUMNS = ["instance", "cell", "vdd_a", "vss_a"]

_spec = importlib.util.spec_from_file_location("leakage_bench", ROOT / "benches/leakage.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


class TableError(ValueError):
    pass


@dataclass
class Leaves:
    """One run's currents in A: each leaf's VDD and VSS, the supply and the outputs."""
    vdd: dict
    vss: dict
    supply: float
    outputs: list

    @property
    def pd_current(self):
        return abs(self.supply + sum(self.outputs))


# Reading the runs

def _float(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TableError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {text}")
    return value


def _rows(path, columns):
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != columns:
                raise TableError(f"{path}: columns {reader.fieldnames}, not {columns}")
            rows = list(reader)
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    for number, row in enumerate(rows, start=2):
        if None in row or None in row.values():
            raise TableError(f"{path}:{number}: {len(columns)} fields expected")
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def read_devices(path):
    """The bench's leakage_devices.csv as Current objects, in the netlist's order."""
    found, seen = [], set()
    for number, row in enumerate(_rows(path, DEVICE_COLUMNS), start=2):
        where = f"{path}:{number}"
        if row["kind"] not in ("mos", "res", "pnp", "r"):
            raise TableError(f"{where}: unknown kind '{row['kind']}'")
        key = (row["cell"], row["device"])
        if not all(key) or key in seen:
            raise TableError(f"{where}: device '{row['cell']} {row['device']}' is blank or repeated")
        seen.add(key)
        device = bench.Device(row["cell"], row["device"], row["kind"], row["model"], "",
                              _number_or_nan(row["w_um"]), _number_or_nan(row["l_um"]))
        found.append(bench.Current(device, _float(row["through_a"], where), _float(row["bulk_a"], where)))
    return found


def _number_or_nan(text):
    try:
        return float(text)
    except ValueError:
        return math.nan


def read_leaves(path):
    """The bench's leakage_cells.csv, with every leaf, the supply and four outputs."""
    vdd, vss, supply, outputs = {}, {}, None, {}
    for number, row in enumerate(_rows(path, CELL_COLUMNS), start=2):
        where = f"{path}:{number}"
        if row["instance"] == "supply":
            supply = _float(row["vdd_a"], where)
        elif re.fullmatch(r"iout\d", row["instance"]):
            outputs[row["instance"]] = _float(row["vss_a"], where)
        elif row["cell"] in LEAVES:
            if row["cell"] in vss:
                raise TableError(f"{where}: {row['cell']} appears twice")
            if row["vdd_a"]:
                vdd[row["cell"]] = _float(row["vdd_a"], where)
            vss[row["cell"]] = _float(row["vss_a"], where)
        else:
            raise TableError(f"{where}: '{row['instance']}' is no leaf, supply or output")
    missing = [leaf for leaf in LEAVES if leaf not in vss]
    if missing or supply is None or sorted(outputs) != [f"iout{branch}" for branch in range(bench.TAILS)]:
        raise TableError(f"{path}: lacks {', '.join(missing) or 'the supply or an output'}")
    return Leaves(vdd, vss, supply, [outputs[name] for name in sorted(outputs)])


def run_folders(run, corner=CORNER, codes=CODES):
    """{code: folder} of one signoff sim of the leakage bench, exactly the codes asked for."""
    folders = {}
    base = Path(run) / "spec/leakage"
    for code in codes:
        folder = base / f"{corner}_code_{code}"
        if not folder.is_dir():
            raise TableError(f"{folder} is missing; run make leakage")
        folders[code] = folder
    return folders


def read_wake(values, corner=CORNER):
    """{code: pd_current in A} from a signoff values.csv with the wake bench's pd_current rows."""
    found = {}
    try:
        with open(values, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"{values}: {error}") from None
    for row in rows:
        if row.get("row") != "pd_current":
            continue
        match = re.fullmatch(rf"{corner} code=(\d+)(?:\.0)?", row.get("where", ""))
        if match:
            if row.get("unit") != "uA":
                raise TableError(f"{values}: pd_current in {row.get('unit')}, not uA")
            found[int(match[1])] = _float(row.get("value"), values) * 1e-6
    if not found:
        raise TableError(f"{values}: no pd_current at {corner}")
    return found


# Ranking

@dataclass
class Ranked:
    cell: str
    device: str
    model: str
    width: float
    length: float
    by_code: dict

    @property
    def largest(self):
        return max(current.largest for current in self.by_code.values())


def merge(by_code):
    """One row a device with its currents at every code. Every code must hold the same devices."""
    codes = list(by_code)
    if not codes:
        raise TableError("no runs")
    order = [(current.device.cell, current.device.name) for current in by_code[codes[0]]]
    rows = {}
    for code in codes:
        keys = [(current.device.cell, current.device.name) for current in by_code[code]]
        if sorted(keys) != sorted(order):
            raise TableError(f"code {code} holds other devices than code {codes[0]}")
        for current in by_code[code]:
            key = (current.device.cell, current.device.name)
            if key not in rows:
                device = current.device
                rows[key] = Ranked(device.cell, device.name, device.model, device.width, device.length, {})
            rows[key].by_code[code] = current
    return [rows[key] for key in order]


def rank(rows, shown=SHOWN):
    """The shown rows with the largest current at any code, largest first, and the rest as
    (count, {code: summed current through}, {code: summed bulk current}).

    Magnitudes are summed, because the simulator gives PMOS and NMOS currents opposite signs.
    Equal currents keep the netlist's order.
    """
    if shown < 0:
        raise TableError(f"cannot show {shown} devices")
    if not rows:
        raise TableError("no devices to rank")
    for row in rows:
        for current in row.by_code.values():
            if not (math.isfinite(current.through) and math.isfinite(current.bulk)):
                raise TableError(f"{row.cell} {row.device}: current not finite")
    ordered = sorted(rows, key=lambda row: row.largest, reverse=True)
    rest = ordered[shown:]
    codes = list(rows[0].by_code)
    through = {code: sum(abs(row.by_code[code].through) for row in rest) for code in codes}
    bulk = {code: sum(abs(row.by_code[code].bulk) for row in rest) for code in codes}
    return ordered[:shown], (len(rest), through, bulk)


def check_leaves(leaves, tolerance=bench.CLOSURE, floor=bench.CLOSURE_FLOOR):
    """Fail unless the leaves' VDD currents add up to the supply."""
    total = sum(leaves.vdd.values())
    if abs(total - leaves.supply) > max(tolerance * abs(leaves.supply), floor):
        raise TableError(f"the leaves draw {total * 1e9:.4g} nA, the supply gives {leaves.supply * 1e9:.4g} nA")
    return total - leaves.supply


def check_wake(leaves, wake, agreement=WAKE_AGREEMENT):
    """Fail unless the bench's total agrees with the wake bench's pd_current at every code."""
    for code, run in leaves.items():
        if code not in wake:
            raise TableError(f"the wake run has no pd_current at code {code}")
        if abs(run.pd_current - wake[code]) > agreement * wake[code]:
            raise TableError(f"code {code}: {run.pd_current * 1e6:.4g} uA here, {wake[code] * 1e6:.4g} uA from the wake bench")


# Writing

def _na(value):
    value = abs(value) * 1e9
    return f"{value:.3g}" if value >= SMALLEST_NA else f"< {SMALLEST_NA:g}"


def _size(row):
    if math.isnan(row.width) or math.isnan(row.length):
        return ""
    return f"{row.width:g} / {row.length:g}"


def _list_table(title, widths, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def read_source(path):
    """'commit X' and any 'changed FILE' lines of a run's leakage_source.txt, as words for the table."""
    try:
        lines = [line.split(maxsplit=1) for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    if not lines or lines[0][0] != "commit" or len(lines[0]) != 2 or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0][1]):
        raise TableError(f"{path}: no commit on its first line")
    changed = []
    for words in lines[1:]:
        if words[0] != "changed" or len(words) != 2:
            raise TableError(f"{path}: '{' '.join(words)}' is not 'changed FILE'")
        changed.append(words[1])
    if changed:
        return f"commit {lines[0][1]} with changes to {', '.join(changed)} in the work tree"
    return f"commit {lines[0][1]}"


def drawn_cells(run):
    """The leaves that a signoff run simulated from their extraction rather than their schematic."""
    folder = Path(run) / "netlists"
    names = [path.name for path in folder.glob("*.spice")]
    if not names:
        raise TableError(f"{folder} holds no netlists")
    return sorted(name[:-len(".spice")] for name in names if not name.endswith(".schematic.spice"))


def render(command, schematic_run, schematic, commit, extracted_run=None, extracted=None, drawn=(), wake_source=None,
           wake=None):
    codes = list(schematic)
    shown, (count, rest_through, rest_bulk) = rank(merge({code: schematic[code][0] for code in codes}))

    lines = [f".. Generated by doc/leakage.py ({command}). Do not edit by hand.", ""]
    lines.append(
        f"The leakage bench was run at {CORNER}, codes {' and '.join(str(code) for code in codes)}, on the netlists of "
        f"{commit}. The circuit is powered up with PD high, woken, and powered down again for "
        f"{(bench.READ_TO - bench.RISE) * 1e6:.3g} us with the outputs at 1.2 V for the last half. Each device's "
        f"current is read at the end of the run, and each leaf's as the mean over the last "
        f"{(bench.READ_TO - bench.READ_FROM) * 1e6:.3g} us, as the wake bench reads pd_current. The device table "
        f"comes from the schematics of all seven leaves (runs in {schematic_run}).")
    lines.append("")

    header = ["Cell", "Device", "Model", "W / L (um)"]
    for code in codes:
        header += [f"Through, code {code} (nA)", f"Bulk, code {code} (nA)"]
    body = []
    for row in shown:
        cells = [row.cell, row.device, row.model.replace("sky130_fd_pr__", ""), _size(row)]
        for code in codes:
            cells += [_na(row.by_code[code].through), _na(row.by_code[code].bulk)]
        body.append(cells)
    rest = [f"{count} other devices", "", "", ""]
    for code in codes:
        rest += [_na(rest_through[code]), _na(rest_bulk[code])]
    body.append(rest)
    lines += _list_table(f"Largest device currents in power-down, {CORNER}, schematic", [12, 8, 14, 9] + [8] * (2 * len(codes)),
                         header, body)
    lines.append("Through is the drain current of a MOSFET, the current of a resistor and the emitter current of the pnp. "
                 "Bulk is what a MOSFET's junctions, GIDL and impact ionization send into its bulk, and the base current "
                 "of the pnp. A current that flows through a stack is counted once for every device in it, so the sum "
                 "over the other devices is no share of the supply current.")
    lines.append("")

    header = ["Leaf"] + [f"Schematic, code {code} (nA)" for code in codes]
    if extracted:
        header += [f"Extracted, code {code} (nA)" for code in codes]
    runs = [schematic[code][1] for code in codes] + ([extracted[code] for code in codes] if extracted else [])
    body = []
    for leaf in LEAVES:
        if leaf not in runs[0].vdd:
            continue
        body.append([leaf] + [_na(run.vdd[leaf]) for run in runs])
    body.append(["supply"] + [_na(run.supply) for run in runs])
    body.append(["outputs at 1.2 V"] + [_na(sum(run.outputs)) for run in runs])
    body.append(["pd_current"] + [_na(run.pd_current) for run in runs])
    lines += _list_table(f"VDD current of each leaf in power-down, {CORNER}", [16] + [10] * len(runs), header, body)

    closures = [check_leaves(run) for run in runs]
    text = (f"reuref_mirror has no VDD pin. The leaves' VDD currents add up to the supply within "
            f"{max(abs(value) for value in closures) * 1e12:.2g} pA.")
    if extracted:
        text += (f" The extracted columns have {' and '.join(drawn)} extracted and the other leaves as "
                 f"schematics (runs in {extracted_run}).")
    if wake:
        check_wake(extracted or {code: schematic[code][1] for code in codes}, wake)
        text += (f" Their pd_current agrees with the wake bench's within {WAKE_AGREEMENT * 100:g}% "
                 f"({', '.join(f'{wake[code] * 1e6:.4g} uA at code {code}' for code in codes)}, {wake_source}).")
    lines += [text, ""]
    return "\n".join(lines)


def read_run(run):
    """{code: (device currents, leaves)} of one run, and the netlists' source, which every code must share."""
    folders = run_folders(run)
    sources = {read_source(folder / bench.SOURCE) for folder in folders.values()}
    if len(sources) != 1:
        raise TableError(f"{run}: the codes ran on different netlists ({'; '.join(sorted(sources))})")
    found = {code: (read_devices(folder / bench.DEVICES), read_leaves(folder / bench.CELLS)) for code, folder in folders.items()}
    return found, sources.pop()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Power-down current table from runs of the leakage bench.")
    parser.add_argument("schematic", help="folder of signoff sim benches/leakage.toml leakage --schematic")
    parser.add_argument("--extracted", help="folder of the same run with the drawn cells extracted")
    parser.add_argument("--wake", help="values.csv of a wake run at the same corner, on the extracted cells")
    parser.add_argument("--out", default=str(OUTPUT))
    arguments = parser.parse_args(argv)

    command = "python3 doc/leakage.py " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        if drawn_cells(arguments.schematic):
            raise TableError(f"{arguments.schematic} simulated {', '.join(drawn_cells(arguments.schematic))} extracted")
        schematic, commit = read_run(arguments.schematic)
        extracted, drawn = None, ()
        if arguments.extracted:
            drawn = drawn_cells(arguments.extracted)
            if not drawn:
                raise TableError(f"{arguments.extracted} simulated no leaf extracted")
            runs, extracted_commit = read_run(arguments.extracted)
            if extracted_commit != commit:
                raise TableError(f"the extracted run is of {extracted_commit}, the schematic run of {commit}")
            extracted = {code: leaves for code, (_, leaves) in runs.items()}
        wake = read_wake(arguments.wake) if arguments.wake else None
        wake_source = f"runs in {Path(arguments.wake).parent.parent}" if arguments.wake else None
        text = render(command, arguments.schematic, schematic, commit, arguments.extracted, extracted, drawn,
                      wake_source, wake)
    except TableError as error:
        sys.exit(f"leakage table failed: {error}")
    Path(arguments.out).write_text(text)


if __name__ == "__main__":
    main()

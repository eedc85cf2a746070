"""Mismatch contributors of the untrimmed mean tail at code 8, tt, from the schematic."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from reuref import figures, mismatch, trim
from reuref.figures import FigureError
from reuref.mismatch import Contributor, MismatchError
from reuref.spice import Session, SpiceError, number

CONFIG = ROOT / "signoff/reuref.toml"
TABLE = ROOT / "doc/mismatch_contributors.csv"
BENCH = "untrimmed"
ROW = "untrimmed_mismatch"
SAMPLES = 30

CODE = 8
SUPPLY = 1.8
TEMPERATURE = 27.0
HOLD = 0.85

GATE_STEP_MV = 1.0
VALUE_STEP_PCT = 0.1
DRAWS = 300
SEED = 1


@dataclass
class Group:
    name: str
    instance: str
    cell: str
    units: str
    count: int
    terminal: str


# Terminal moved for each kind of unit, and the one whose current is read, by position
TERMINALS = {"gate": (1, 0), "emitter": (2, 2), "value": (None, 0)}

GROUPS = [
    # core
    Group("core_mp1", "xptat", "reuref_ptat", r"xmp1[a-e]", 5, "gate"),
    Group("core_mp2", "xptat", "reuref_ptat", r"xmp2[a-e]", 5, "gate"),
    Group("core_m1", "xptat", "reuref_ptat", r"xm1", 1, "gate"),
    Group("core_m2", "xptat", "reuref_ptat", r"xm2[a-h]", 8, "gate"),
    Group("core_m2_cascode", "xptat", "reuref_ptat", r"xm2cas", 1, "gate"),
    Group("core_mp1_cascode", "xptat", "reuref_ptat", r"xmp1cas", 1, "gate"),
    Group("pcas_sink", "xptat", "reuref_ptat", r"xmnpc", 1, "gate"),
    Group("pcas_sink_cascode", "xptat", "reuref_ptat", r"xmnpcc", 1, "gate"),
    Group("pcas_diode", "xptat", "reuref_ptat", r"xmppc", 1, "gate"),
    Group("ncasn_copy", "xptat", "reuref_ptat", r"xmpnc", 1, "gate"),
    Group("ncasn_diode", "xptat", "reuref_ptat", r"xmnnc", 1, "gate"),

    # error amplifier
    Group("amp_input_inp", "xamp", "reuref_amp", r"xmia[12]", 2, "gate"),
    Group("amp_input_inn", "xamp", "reuref_amp", r"xmib[12]", 2, "gate"),
    Group("amp_tail", "xamp", "reuref_amp", r"xmt[ab]", 2, "gate"),
    Group("amp_sink_a", "xamp", "reuref_amp", r"xmsa", 1, "gate"),
    Group("amp_sink_b", "xamp", "reuref_amp", r"xmsb", 1, "gate"),
    Group("amp_fold_cascode_a", "xamp", "reuref_amp", r"xmca", 1, "gate"),
    Group("amp_fold_cascode_b", "xamp", "reuref_amp", r"xmcb", 1, "gate"),
    Group("amp_load_a", "xamp", "reuref_amp", r"xmla", 1, "gate"),
    Group("amp_load_b", "xamp", "reuref_amp", r"xmlb", 1, "gate"),
    Group("amp_load_cascode_a", "xamp", "reuref_amp", r"xmlca", 1, "gate"),
    Group("amp_load_cascode_b", "xamp", "reuref_amp", r"xmlcb", 1, "gate"),
    Group("amp_second_stage", "xamp", "reuref_amp", r"xmo", 1, "gate"),
    Group("amp_second_sink", "xamp", "reuref_amp", r"xmos", 1, "gate"),
    Group("amp_nbias_copy", "xamp", "reuref_amp", r"xmnb[pq]", 2, "gate"),
    Group("amp_nbias_diode", "xamp", "reuref_amp", r"xmnb", 1, "gate"),
    Group("amp_ncas_copy", "xamp", "reuref_amp", r"xmncp", 1, "gate"),
    Group("amp_ncas_diode", "xamp", "reuref_amp", r"xmnc", 1, "gate"),

    # CTAT branch
    Group("pnp_feed", "xctat", "reuref_ctat", r"xmf[a-e]", 5, "gate"),
    Group("pnp_feed_cascode", "xctat", "reuref_ctat", r"xmfcas", 1, "gate"),
    Group("pnp", "xctat", "reuref_ctat", r"xq1", 1, "emitter"),
    Group("pass", "xctat", "reuref_ctat", r"xmp[a-m]", 13, "gate"),
    Group("pass_cascode", "xctat", "reuref_ctat", r"xmpcas", 1, "gate"),
    Group("tap_emitter_upper", "xctat", "reuref_ctat", r"xrte[0-4]", 5, "value"),
    Group("tap_emitter_lower", "xctat", "reuref_ctat", r"xrte[5-8]", 4, "value"),
    Group("tap_r2_upper", "xctat", "reuref_ctat", r"xrtr[0-4]", 5, "value"),
    Group("tap_r2_lower", "xctat", "reuref_ctat", r"xrtr[5-8]", 4, "value"),

    # sum
    Group("a_copies", "xsum", "reuref_sum", r"xma\d\d", 12, "gate"),
    Group("b_copies", "xsum", "reuref_sum", r"xmb\d\d", 15, "gate"),
    Group("sum_cascode", "xsum", "reuref_sum", r"xmsc", 1, "gate"),
    Group("ibias_copies", "xsum", "reuref_sum", r"xmi[01]", 2, "gate"),
    Group("ibias_cascode", "xsum", "reuref_sum", r"xmicas", 1, "gate"),

    # tail mirror
    Group("mirror_reference", "xmirror", "reuref_mirror", r"xmr[0-7]", 8, "gate"),
    Group("mirror_outputs", "xmirror", "reuref_mirror", r"xm[0-3][0-7]", 32, "gate"),
    Group("mirror_reference_cascode", "xmirror", "reuref_mirror", r"xmcr", 1, "gate"),
    Group("mirror_output_cascodes", "xmirror", "reuref_mirror", r"xmc[0-3]", 4, "gate"),
    Group("mirror_cascode_diode", "xmirror", "reuref_mirror", r"xmnb", 1, "gate"),

    # DACs at code 8: base leg, bit 3 leg and series resistor of each
    Group("r1_base", "xtrim", "reuref_trim", r"xr1b[0-4]", 5, "value"),
    Group("r1_bit3", "xtrim", "reuref_trim", r"xr1s3[a-d]", 4, "value"),
    Group("r1_series", "xtrim", "reuref_trim", r"xrs1", 1, "value"),
    Group("r1_base_switch", "xtrim", "reuref_trim", r"xs1b", 1, "gate"),
    Group("r1_bit3_switch", "xtrim", "reuref_trim", r"xs1s3", 1, "gate"),
    Group("r2_base", "xtrim", "reuref_trim", r"xr2b[0-4]", 5, "value"),
    Group("r2_bit3", "xtrim", "reuref_trim", r"xr2s3[a-d]", 4, "value"),
    Group("r2_series", "xtrim", "reuref_trim", r"xrs2", 1, "value"),
    Group("r2_base_switch", "xtrim", "reuref_trim", r"xs2b", 1, "gate"),
    Group("r2_bit3_switch", "xtrim", "reuref_trim", r"xs2s3", 1, "gate"),
]

# Devices that carry no share of the tail at code 8, with the reason
LEFT_OUT = [
    ("reuref_startup", r"xm(pull|sense|inject|cut|khold|tkick|tset)", "start-up, released once the core runs"),
    ("reuref_startup", r"x(s[pn][abf]|i[pn][pn]|t[pn][abf]|[kh][pn]\w?|cl\w+|rtm\d|ctm)", "power-down logic, clamps and timer, off or at the rails"),
    ("reuref_trim", r"xi[a-d][0-3]", "pin buffers at the rails"),
    ("reuref_trim", r"x(r[12]s[0-2]\w*|s[12]s[0-2])", "legs off at code 8"),
    ("reuref_ptat", r"xcp[bc]|xcnc", "gate capacitors"),
    ("reuref_ctat", r"xccb", "gate capacitor"),
    ("reuref_amp", r"xcc|xcnb", "Miller and gate capacitors"),
    ("reuref_sum", r"xcib", "gate capacitor"),
    ("reuref_mirror", r"xc[bg]|xmd[01]", "gate capacitors and dummies"),
]


# Netlists and models

def configuration():
    with CONFIG.open("rb") as handle:
        config = tomllib.load(handle)
    library = config["library"]
    leaves = {cell: ROOT / library["schematic"].format(cell=cell) for cell in library["cells"]}
    return leaves, config.get("spice", {}).get("options", "")


def header(path, options, mismatch_on):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not kit.is_dir():
        raise MismatchError(f"{kit} is missing")
    files = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
             "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
             "rescap/res_typical__cap_typical__lin.spice"]
    lines = [f"* sky130 tt, mismatch {'on' if mismatch_on else 'off'}",
             f".param MC_MM_SWITCH={int(mismatch_on)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit / name}" for name in files]
    if options:
        lines.append(f".option {options}")
    path.write_text("\n".join(lines) + "\n")
    return path


def units_of(leaves, group):
    found = mismatch.instances(leaves[group.cell], group.cell)
    units = [name for name in found if re.fullmatch(group.units, name)]
    if len(units) != group.count:
        raise MismatchError(f"{group.name}: {len(units)} units match {group.units} in {group.cell}, not {group.count}")
    return units, found


def check_coverage(leaves):
    """Every device of every leaf is in one group or left out with a reason."""
    claimed = {}
    for group in GROUPS:
        for unit in units_of(leaves, group)[0]:
            key = (group.cell, unit)
            if key in claimed:
                raise MismatchError(f"{unit} of {group.cell} is in {claimed[key]} and {group.name}")
            claimed[key] = group.name
    for cell, text in leaves.items():
        for unit in mismatch.instances(text, cell):
            if not unit.startswith("x") or (cell, unit) in claimed:
                continue
            if not any(cell == left and re.fullmatch(pattern, unit) for left, pattern, _ in LEFT_OUT):
                raise MismatchError(f"{unit} of {cell} is in no group")


def source_name(group):
    return f"mm_{group.name}"


def offset_cells(leaves):
    """The leaves with a 0 V source in series with the moved terminal of every gate and emitter group."""
    texts = dict(leaves)
    for group in GROUPS:
        terminal = TERMINALS[group.terminal][0]
        if terminal is None:
            continue
        units, _ = units_of(texts, group)
        texts[group.cell] = mismatch.add_offset(texts[group.cell], group.cell, units, terminal, source_name(group))
    return "\n".join(texts[cell] for cell in leaves)


# Sensitivities, on the whole circuit

def resistor_elements(group, unit):
    return [f"@r.xdut.{group.instance}.{unit}.{element}[resistance]" for element in ("rhead", "rbody")]


def sensitivities(work, header_path, cells_path, leaves):
    fixture = trim.Fixture(header_path, cells_path, trim.TOP, SUPPLY, TEMPERATURE, log=work / "sensitivity.log")
    session = fixture.session
    fixture.set(code=CODE, hold=HOLD, temperature=TEMPERATURE)

    def mean_tail():
        return float(figures.running(fixture.tails(), "sensitivity run").mean())

    base = mean_tail()
    biases = bias_points(session, leaves)
    found = {}
    for group in GROUPS:
        if group.terminal == "value":
            units, _ = units_of(leaves, group)
            elements = [name for unit in units for name in resistor_elements(group, unit)]
            values = {name: session.value(name) for name in elements}
            for name, value in values.items():
                session.command(f"alter {name} = {number(value * (1 + VALUE_STEP_PCT / 100))}")
            moved = mean_tail()
            for name, value in values.items():
                session.command(f"alter {name} = {number(value)}")
            found[group.name] = mismatch.sensitivity(base, moved, VALUE_STEP_PCT)
        else:
            source = f"v.xdut.{group.instance}.v{source_name(group)}"
            session.alter(source, dc=GATE_STEP_MV / 1000)
            moved = mean_tail()
            session.alter(source, dc=0)
            found[group.name] = mismatch.sensitivity(base, moved, GATE_STEP_MV)

    # every step must have been undone
    again = mean_tail()
    if abs(again / base - 1) > 1e-7:
        raise SpiceError(f"the mean tail reads {again:g} A at the end, {base:g} A at the start")
    fixture.close()
    fixture.check_fallbacks()
    return base, found, biases


def bias_points(session, leaves):
    """Each group's terminal voltages, from its first unit at the nominal operating point."""
    top_text = trim.TOP.read_text()
    outer = {"vdd": "vdd", "vss": "0", **{f"iout{branch}": f"iout{branch}" for branch in range(4)},
             **{f"trim{bit}": f"trim{bit}" for bit in range(4)}}
    biases = {}
    for group in GROUPS:
        units, lines = units_of(leaves, group)
        voltages = []
        for net in mismatch.nets(lines[units[0]]):
            flat = mismatch.flat_net(top_text, "reuref", group.instance, leaves[group.cell], group.cell, net, outer)
            voltages.append(0.0 if flat == "0" else session.value(f"v({flat})"))
        biases[group.name] = voltages
    return biases


# Unit sigmas, from a Monte Carlo of each unit at its bias

def unit_deck(group, leaves, bias, header_path):
    """DRAWS copies of the group's unit at its bias, each read through its own 0 V source."""
    units, found = units_of(leaves, group)
    words = found[units[0]].split()
    terminals = len(mismatch.nets(found[units[0]]))
    model = words[1 + terminals:]
    for unit in units[1:]:
        if found[unit].split()[1 + terminals:] != model:
            raise MismatchError(f"{group.name}: {unit} is not the same unit as {units[0]}")

    _, read = TERMINALS[group.terminal]
    lines = [f"* reuref unit draws, {group.name}", f".include {header_path}", f".option seed={SEED}"]
    for terminal, voltage in enumerate(bias):
        lines.append(f"vbias{terminal} bias{terminal} 0 dc {voltage:.9g}")
    for draw in range(DRAWS):
        nodes = [f"bias{terminal}" for terminal in range(len(bias))]
        nodes[read] = f"read{draw}"
        lines.append(f"vread{draw} read{draw} bias{read} dc 0")
        lines.append(f"x{draw} {' '.join(nodes)} {' '.join(model)}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def measure_unit_sigma(work, group, leaves, bias, header_path):
    """Sigma of one unit: the gate or emitter offset in mV that moves its current as far, or % of its value."""
    if group.terminal == "value":
        bias = [1.0, 0.0, 0.0]
    deck = work / f"units_{group.name}.sp"
    deck.write_text(unit_deck(group, leaves, bias, header_path))
    with Session(work / f"units_{group.name}.log") as session:
        session.load(deck)

        def currents():
            return np.array([session.value(f"vread{draw}#branch") for draw in range(DRAWS)])

        session.op()
        at_bias = currents()
        if group.terminal == "value":
            return mismatch.relative_sigma_pct(1 / np.abs(at_bias))

        moved, _ = TERMINALS[group.terminal]
        session.alter(f"vbias{moved}", dc=bias[moved] + GATE_STEP_MV / 1000)
        session.op()
        return mismatch.unit_sigma(mismatch.equivalent_offsets(at_bias, currents(), GATE_STEP_MV))


# Table

def unit_size(line):
    words = {key.lower(): value for key, value in (word.split("=", 1) for word in line.split() if "=" in word)}
    if "w" not in words:
        model = [word for word in line.split() if "=" not in word][-1]
        return model.removeprefix("sky130_fd_pr__")
    return f"W {words['w']} L {words['l']}" + (f" nf {words['nf']}" if "nf" in words else "")


def contributors(base, found, sigmas, leaves):
    rows = []
    for group in GROUPS:
        units, lines = units_of(leaves, group)
        sigma = mismatch.group_sigma(sigmas[group.name], group.count)
        gate = group.terminal != "value"
        rows.append(Contributor(
            group=group.name, units=group.count, unit=unit_size(lines[units[0]]), terminal=group.terminal,
            unit_sigma=sigmas[group.name], sigma=sigma, sigma_unit="mV" if gate else "%",
            sensitivity=found[group.name], sensitivity_unit="%/mV" if gate else "%/%",
            contribution=mismatch.contribution(found[group.name], sigma)))
    return rows


def print_table(rows, base, run_sigma, values):
    print(f"mean tail at code {CODE}, tt, {SUPPLY:g} V, {TEMPERATURE:g} C, tails at {HOLD:g} V: {base * 1e6:.4f} uA")
    print(f"{'group':26} {'units':>5} {'unit':22} {'unit sigma':>13} {'sigma':>10} {'sensitivity':>14} {'contribution':>12}")
    for row in mismatch.ranked(rows):
        print(f"{row.group:26} {row.units:5d} {row.unit:22} {row.unit_sigma:10.4f} {row.sigma_unit:2} "
              f"{row.sigma:7.4f} {row.sigma_unit:2} {row.sensitivity:9.4f} {row.sensitivity_unit:4} {row.contribution:+11.4f}%")
    print(f"root-mean-square sum = {mismatch.rss([row.contribution for row in rows]):.4f} %")
    print(f"mismatch run sigma = {run_sigma:.4f} % of the {values.mean():.3f} uA sample mean ({len(values)} samples)")


def provenance():
    """Which netlists were measured, for the table's first line."""
    def git(*words):
        return subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True, check=True).stdout.strip()

    try:
        if Path(git("rev-parse", "--show-toplevel")).resolve() != ROOT:
            return "netlists outside git"
        commit = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--", "netlist")
    except (OSError, subprocess.CalledProcessError):
        return "netlists outside git"
    return f"netlists of commit {commit}" + (" with local changes" if changed else "")


# Configuration of the mismatch run

CONFIGURATION = """\
include = "signoff/reuref.toml"

[[bench]]
name = "{bench}"
deck = "benches/contributors.sp"

[[spec]]
name = "{row}"
about = "Mean tail at code {code} before trim, mismatch run"
figure = "{bench}.mean_ua"
unit = "uA"
samples = {samples}
stretch = true
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    config = commands.add_parser("config", help="write the configuration of the mismatch run")
    config.add_argument("path", type=Path)
    table = commands.add_parser("table", help="measure the contributors and write the table")
    table.add_argument("--samples", type=Path, required=True, help="values.csv of the mismatch run")
    table.add_argument("--work", type=Path, default=ROOT / "build/contributors")
    table.add_argument("--table", type=Path, default=TABLE)
    arguments = parser.parse_args()

    if arguments.command == "config":
        arguments.path.parent.mkdir(parents=True, exist_ok=True)
        arguments.path.write_text(CONFIGURATION.format(bench=BENCH, row=ROW, code=CODE, samples=SAMPLES))
        return

    values = mismatch.read_samples(arguments.samples, ROW, SAMPLES)
    run_sigma = mismatch.spread_pct(values)

    work = arguments.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    leaves_paths, options = configuration()
    leaves = {cell: path.read_text() for cell, path in leaves_paths.items()}
    check_coverage(leaves)

    cells_path = work / "cells.spice"
    cells_path.write_text(offset_cells(leaves))
    base, found, biases = sensitivities(work, header(work / "header_tt.spice", options, False), cells_path, leaves)
    mismatch_header = header(work / "header_tt_mismatch.spice", options, True)
    sigmas = {group.name: measure_unit_sigma(work, group, leaves, biases[group.name], mismatch_header) for group in GROUPS}

    rows = contributors(base, found, sigmas, leaves)
    print_table(rows, base, run_sigma, values)
    note = (f"generated by benches/contributors.py (make contributors), do not edit. Schematic, {provenance()}, tt, code {CODE}, "
            f"{SUPPLY:g} V, {TEMPERATURE:g} C, tails at {HOLD:g} V. Mean tail {base * 1e6:.4f} uA. "
            f"Root-mean-square sum {mismatch.rss([row.contribution for row in rows]):.4f} %, "
            f"mismatch run sigma {run_sigma:.4f} % ({SAMPLES} samples)")
    mismatch.write_table(arguments.table, rows, note)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, MismatchError, FigureError, trim.MeasureError, OSError, KeyError) as error:
        sys.exit(f"contributors failed: {error}")

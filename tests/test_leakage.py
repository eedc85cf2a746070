import functools
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

# relative only, as the currents are far under pytest's default absolute tolerance
approx = functools.partial(pytest.approx, rel=1e-6, abs=0)


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = _load("leakage_bench", "benches/leakage.py")
table = _load("leakage_table", "doc/leakage.py")
BenchError, TableError, FigureError = bench.BenchError, table.TableError, bench.FigureError

PRINTED = [
    bench.Device("reuref_trim", "XId0", "mos", "sky130_fd_pr__pfet_01v8", "xdut.xtrim.xid0", 0.84, 0.15),
    bench.Device("reuref_ctat", "XQ1", "pnp", "sky130_fd_pr__pnp_05v5_w3p40l3p40", "xdut.xctat.xq1"),
    bench.Device("reuref_ctat", "XRTE0", "res", "sky130_fd_pr__res_high_po", "xdut.xctat.xrte0", 1, 154.5),
    bench.Device("reuref_sum", "XMSC", "mos", "sky130_fd_pr__pfet_01v8_lvt", "xdut.xsum.xmsc", 100, 0.5),
]


def _vectors(devices):
    return [vector for device in devices for vector in device.vectors().values()]


# device currents printed by ngspice

def test_prints_known_values():
    found = bench.read_prints((CASES / "leakage_prints.txt").read_text(), _vectors(PRINTED))
    assert found["@m.xdut.xtrim.xid0.msky130_fd_pr__pfet_01v8[id]"] == approx(3.6856575606e-08, rel=1e-12)
    assert found["@r.xdut.xctat.xrte0.rbody[i]"] == approx(5.2269102312e-09, rel=1e-12)
    assert found["@q.xdut.xctat.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]"] == approx(5.7055525178e-15, rel=1e-12)


def test_currents_from_prints():
    found = bench.read_prints((CASES / "leakage_prints.txt").read_text(), _vectors(PRINTED))
    buffer, pnp, resistor, cascode = bench.currents(PRINTED, found)
    assert buffer.through == approx(3.6856575606e-08)
    # junctions, substrate and GIDL, each counted by its size
    assert buffer.bulk == approx(2.364231644e-12 + 1.194403518e-16 + 1.2637512961e-12 + 4.9186439717e-12)
    assert pnp.through == approx(5.7055525178e-15) and pnp.bulk == approx(-4.672849717e-15)
    assert resistor.through == approx(5.2269102312e-09) and resistor.bulk == 0
    assert cascode.largest == approx(1.7222492496e-08)


def test_prints_garbled_fail():
    with pytest.raises(BenchError, match="not 'vector = value'"):
        bench.read_prints((CASES / "leakage_prints_garbled.txt").read_text(), _vectors(PRINTED))


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], "missing"),
    (lambda lines: lines + lines[-1:], "twice"),
    (lambda lines: lines + ["@m.xdut.xother.m1[id] = 1e-9"], "not asked for"),
    (lambda lines: [lines[0].replace("3.6856575606e-08", "nan")] + lines[1:], "nan"),
    (lambda lines: [lines[0].replace("3.6856575606e-08", "3.68e-0x8")] + lines[1:], "not a number"),
    (lambda lines: [], "missing"),
])
def test_prints_damaged_fail(edit, message):
    lines = (CASES / "leakage_prints.txt").read_text().splitlines()
    with pytest.raises(BenchError, match=message):
        bench.read_prints("\n".join(edit(lines)), _vectors(PRINTED))


# netlists and the metered top

def test_devices_of_the_leaves():
    _, instances = bench.top_instances((CASES / "leakage_top.spice").read_text())
    devices, capacitors = bench.devices((CASES / "leakage_cells.spice").read_text(), instances)
    assert [(device.name, device.kind) for device in devices] == [
        ("XIa", "mos"), ("XIb", "mos"), ("XR1", "res"), ("XQ1", "pnp"), ("X0", "mos")]
    assert capacitors == 3
    assert devices[0].width == 0.42 and devices[0].length == 0.5
    assert devices[1].vectors()["id"] == "@m.xdut.xlogic.xib.msky130_fd_pr__pfet_01v8[id]"
    assert devices[2].vectors() == {"i": "@r.xdut.xlogic.xr1.rbody[i]"}
    assert devices[3].vectors()["ie"] == "@q.xdut.xlogic.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]"
    assert devices[4].cell == "leaf_sink"


def test_unknown_device_fails():
    cells = (CASES / "leakage_cells.spice").read_text().replace("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_nokit")
    _, instances = bench.top_instances((CASES / "leakage_top.spice").read_text())
    with pytest.raises(BenchError, match="no kind"):
        bench.devices(cells, instances)


def test_missing_leaf_fails():
    cells = (CASES / "leakage_cells.spice").read_text().replace("leaf_sink", "leaf_other")
    _, instances = bench.top_instances((CASES / "leakage_top.spice").read_text())
    with pytest.raises(BenchError, match="no subcircuit leaf_sink"):
        bench.devices(cells, instances)


def test_metered_top():
    text, instances, meters = bench.metered_top((CASES / "leakage_top.spice").read_text(),
                                                (CASES / "leakage_cells.spice").read_text())
    lines = text.splitlines()
    assert lines[0] == ".subckt reuref_metered VDD VSS OUT PD"
    # into VDD from the top's supply, out of VSS into the top's ground
    assert "vmvdd_xlogic VDD vdd_xlogic 0" in lines
    assert "vmvss_xlogic vss_xlogic VSS 0" in lines
    assert "xlogic vdd_xlogic vss_xlogic PD mid leaf_logic" in lines
    assert "xsink vss_xsink mid OUT leaf_sink" in lines
    assert meters == {"xlogic": {"vdd": "v.xdut.vmvdd_xlogic", "vss": "v.xdut.vmvss_xlogic"},
                      "xsink": {"vss": "v.xdut.vmvss_xsink"}}
    assert [instance for instance, _, _ in instances] == ["xlogic", "xsink"]


def test_metered_top_port_count_fails():
    cells = (CASES / "leakage_cells.spice").read_text().replace(".subckt leaf_sink VSS IN OUT", ".subckt leaf_sink VSS IN")
    with pytest.raises(BenchError, match="ports"):
        bench.metered_top((CASES / "leakage_top.spice").read_text(), cells)


def test_deck_code_and_prints():
    top, instances, meters = bench.metered_top((CASES / "leakage_top.spice").read_text(),
                                               (CASES / "leakage_cells.spice").read_text())
    devices, _ = bench.devices((CASES / "leakage_cells.spice").read_text(), instances)
    text = bench.deck("header.spice", "cells.spice", top, meters, devices, 1.98, 5)
    assert [line.split()[-1] for line in text.splitlines() if line.startswith("Etrim")] == ["1", "0", "1", "0"]
    prints = [line for line in text.splitlines() if line.startswith("print ")]
    assert len(prints) == len(devices)
    assert prints[0].endswith("> leakage_devices.txt") and all(line.endswith(">> leakage_devices.txt") for line in prints[1:])
    assert "i(v.xdut.vmvss_xsink)" in text.split(".save", 1)[1].splitlines()[0]


@pytest.mark.parametrize("code", [-1, 16, 2.5])
def test_code_out_of_range_fails(code):
    with pytest.raises(BenchError):
        bench.bits(code)


# the read window of the run

def _run(pd_low_in_window=False, held=1.2, tail=50e-6):
    time = np.linspace(0, bench.READ_TO, 2001)
    pd = np.where((time > bench.FALL) & (time < bench.RISE), 0.0, 1.98)
    if pd_low_in_window:
        pd[time > bench.READ_FROM + 1e-6] = 0.0
    running = time < bench.RISE
    # supply 200 nA, stepping to 300 nA for the last quarter of the window
    supply = np.where(time < bench.READ_TO - 1.125e-6, 200e-9, 300e-9)
    columns = {"time": time, "v(vdd)": np.full_like(time, 1.98), "v(pd)": pd,
               "v(held)": np.where(time > bench.HIGH_START + 1e-7, held, 0.85),
               "i(vsupply)": -np.where(running, 400e-6, supply)}
    for branch in range(bench.TAILS):
        columns[f"i(vhold{branch})"] = -np.where(running, tail, 0.25e-9)
    columns["i(v.xdut.vmvdd_xa)"] = np.where(running, 300e-6, supply * 0.75)
    columns["i(v.xdut.vmvdd_xb)"] = np.where(running, 100e-6, supply * 0.25)
    return columns


def test_window_known_means():
    run = _run()
    bench.check_run(run, 1.98)
    window = bench.window_means(run, {"xa": {"vdd": "v.xdut.vmvdd_xa"}, "xb": {"vdd": "v.xdut.vmvdd_xb"}})
    assert window.supply == approx(225e-9, rel=1e-3)
    assert window.leaves["xa"]["vdd"] == approx(0.75 * 225e-9, rel=1e-3)
    assert window.tails == approx([0.25e-9] * 4)
    # outputs add to the supply, as in the wake bench
    assert bench.pd_current(window) == approx(226e-9, rel=1e-3)
    difference, closed = bench.closure(window)
    assert closed and abs(difference) < 1e-12


def test_closure_unequal_leaves_fail():
    window = bench.Window(200e-9, [0.0] * 4, {"xa": {"vdd": 150e-9}, "xb": {"vdd": 49e-9}})
    assert bench.closure(window)[1] is False
    window = bench.Window(200e-9, [0.0] * 4, {"xa": {"vdd": 151e-9}, "xb": {"vdd": 50e-9}})
    assert bench.closure(window)[1] is False
    window = bench.Window(200e-9, [0.0] * 4, {"xa": {"vdd": 150e-9}, "xb": {"vdd": 50.1e-9}})
    assert bench.closure(window)[1] is True


@pytest.mark.parametrize("arguments, message", [
    ({"pd_low_in_window": True}, "PD"),
    ({"held": 0.5}, "tails' node"),
    ({"tail": 1e-6}, "not running"),
])
def test_run_checks_fail(arguments, message):
    with pytest.raises(FigureError, match=message):
        bench.check_run(_run(**arguments), 1.98)


def test_run_wrong_supply_fails():
    with pytest.raises(FigureError, match="VDD"):
        bench.check_run(_run(), 1.8)


# ranking and summing for the table

def _row(name, through, bulk=0.0, cell="reuref_trim"):
    device = bench.Device(cell, name, "mos", "sky130_fd_pr__pfet_01v8", "")
    return bench.Current(device, through, bulk)


def _merged(values):
    return table.merge({0: [_row(name, through, bulk) for name, through, bulk in values],
                        15: [_row(name, through / 2, bulk) for name, through, bulk in values]})


@pytest.mark.parametrize("order", [1, -1])
def test_rank_unequal_both_orders(order):
    values = [("small", 1e-9, 0.0), ("large", -40e-9, 1e-12), ("bulky", 2e-9, 5e-9), ("middle", 10e-9, 0.0)][::order]
    shown, (count, through, bulk) = table.rank(_merged(values), 2)
    assert [row.device for row in shown] == ["large", "middle"]
    assert count == 2
    assert through[0] == approx(3e-9) and through[15] == approx(1.5e-9)
    assert bulk[0] == approx(5e-9)


def test_rank_by_any_code():
    rows = table.merge({0: [_row("first", 1e-9), _row("second", 2e-9)],
                        15: [_row("first", 9e-9), _row("second", 2e-9)]})
    shown, _ = table.rank(rows, 1)
    assert shown[0].device == "first"


def test_rank_equal_keeps_netlist_order():
    shown, (count, _, _) = table.rank(_merged([("a", 1e-9, 0.0), ("b", 1e-9, 0.0), ("c", 1e-9, 0.0)]), 5)
    assert [row.device for row in shown] == ["a", "b", "c"] and count == 0


@pytest.mark.parametrize("rows", [[], _merged([("a", math.nan, 0.0)])])
def test_rank_empty_or_nan_fails(rows):
    with pytest.raises(TableError):
        table.rank(rows)


def test_merge_other_devices_fails():
    with pytest.raises(TableError, match="other devices"):
        table.merge({0: [_row("a", 1e-9)], 15: [_row("b", 1e-9)]})


# the bench's files and the wake run

def test_read_devices(tmp_path):
    path = tmp_path / "devices.csv"
    path.write_text("cell,device,kind,model,w_um,l_um,through_a,bulk_a\n"
                    "reuref_trim,XId0,mos,sky130_fd_pr__pfet_01v8,0.84,0.15,3.68566e-08,8.5e-12\n"
                    "reuref_ctat,XQ1,pnp,sky130_fd_pr__pnp_05v5_w3p40l3p40,nan,nan,5.7e-15,-4.7e-15\n")
    first, second = table.read_devices(path)
    assert first.device.name == "XId0" and first.through == approx(3.68566e-08) and first.device.length == 0.15
    assert second.device.kind == "pnp" and math.isnan(second.device.width)


@pytest.mark.parametrize("text, message", [
    ("cell,device,kind,model,w_um,l_um,through_a,bulk_a\nreuref_trim,XId0,mos,m,1,1,garbled,0\n", "not a number"),
    ("cell,device,kind,model,w_um,l_um,through_a,bulk_a\nreuref_trim,XId0,mos,m,1,1,1e-9\n", "fields"),
    ("cell,device,kind,model,w_um,l_um,through_a,bulk_a\nreuref_trim,XId0,diode,m,1,1,1e-9,0\n", "kind"),
    ("cell,device,kind,model,w_um,l_um,through_a,bulk_a\nreuref_trim,XId0,mos,m,1,1,1e-9,0\n"
     "reuref_trim,XId0,mos,m,1,1,1e-9,0\n", "repeated"),
    ("cell,device,kind,model,w_um,l_um,through_a,bulk_a\n", "no rows"),
    ("cell,device,through_a\nreuref_trim,XId0,1e-9\n", "columns"),
])
def test_read_devices_garbled_fails(tmp_path, text, message):
    path = tmp_path / "devices.csv"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        table.read_devices(path)


def test_read_devices_missing_fails(tmp_path):
    with pytest.raises(TableError):
        table.read_devices(tmp_path / "devices.csv")


def test_read_leaves_known_values():
    leaves = table.read_leaves(CASES / "leakage_leaves.csv")
    assert leaves.vdd["reuref_trim"] == approx(1.47522e-07)
    assert "reuref_mirror" not in leaves.vdd and leaves.vss["reuref_mirror"] == approx(4.72707e-10)
    assert leaves.pd_current == approx(2.16975e-07 + 4 * 1.68614e-10)
    assert abs(table.check_leaves(leaves)) < 1e-12


def test_read_leaves_missing_leaf_fails(tmp_path):
    path = tmp_path / "leaves.csv"
    path.write_text("\n".join(line for line in (CASES / "leakage_leaves.csv").read_text().splitlines()
                              if not line.startswith("xsum")) + "\n")
    with pytest.raises(TableError, match="reuref_sum"):
        table.read_leaves(path)


def test_leaves_not_adding_up_fail(tmp_path):
    path = tmp_path / "leaves.csv"
    path.write_text((CASES / "leakage_leaves.csv").read_text().replace("1.47522e-07", "1.37522e-07"))
    with pytest.raises(TableError, match="leaves draw"):
        table.check_leaves(table.read_leaves(path))


def test_read_wake_known_values():
    assert table.read_wake(CASES / "leakage_values.csv") == {0: approx(0.2179e-6), 15: approx(0.2179e-6)}


def test_read_wake_without_corner_fails():
    with pytest.raises(TableError, match="no pd_current"):
        table.read_wake(CASES / "leakage_values.csv", corner="ss_cold")


@pytest.mark.parametrize("total, passes", [(0.2179e-6, True), (0.2200e-6, True), (0.2158e-6, True),
                                           (0.2206e-6, False), (0.2152e-6, False), (0.4358e-6, False)])
def test_wake_agreement(total, passes):
    leaves = table.Leaves({}, {}, total, [0.0] * 4)
    if passes:
        table.check_wake({0: leaves}, {0: 0.2179e-6})
    else:
        with pytest.raises(TableError):
            table.check_wake({0: leaves}, {0: 0.2179e-6})


# the run's netlists

def test_read_source(tmp_path):
    path = tmp_path / "source.txt"
    path.write_text("commit 7b996c7\nchanged netlist/reuref_trim.spice\nchanged netlist/reuref_amp.spice\n")
    assert table.read_source(path) == ("commit 7b996c7 with changes to netlist/reuref_trim.spice, "
                                       "netlist/reuref_amp.spice in the work tree")
    path.write_text("commit 7b996c7\n")
    assert table.read_source(path) == "commit 7b996c7"


@pytest.mark.parametrize("text", ["", "changed netlist/reuref_trim.spice\n", "commit HEAD\n",
                                  "commit 7b996c7\nchanged\n", "commit 7b996c7\nmoved netlist/reuref_trim.spice\n"])
def test_read_source_garbled_fails(tmp_path, text):
    path = tmp_path / "source.txt"
    path.write_text(text)
    with pytest.raises(TableError):
        table.read_source(path)


def test_read_source_missing_fails(tmp_path):
    with pytest.raises(TableError):
        table.read_source(tmp_path / "source.txt")


def test_drawn_cells(tmp_path):
    (tmp_path / "netlists").mkdir()
    for name in ("reuref_trim.schematic.spice", "reuref_ptat.spice", "reuref_mirror.spice"):
        (tmp_path / "netlists" / name).write_text("* netlist\n")
    assert table.drawn_cells(tmp_path) == ["reuref_mirror", "reuref_ptat"]
    with pytest.raises(TableError):
        table.drawn_cells(tmp_path / "other")

import math

import numpy as np
import pytest

from reuref import mismatch
from reuref.mismatch import Contributor, MismatchError

UA = 1e-6


# sensitivity

def test_sensitivity_known_answer():
    assert mismatch.sensitivity(50 * UA, 50.5 * UA, 1.0) == pytest.approx(1.0, rel=1e-9)
    assert mismatch.sensitivity(50 * UA, 50.5 * UA, 0.5) == pytest.approx(2.0, rel=1e-9)
    assert mismatch.sensitivity(50 * UA, 49.5 * UA, 1.0) == pytest.approx(-1.0, rel=1e-9)


def test_sensitivity_of_a_value_step():
    # 0.1% on a resistor that moves the tail by -0.05%
    assert mismatch.sensitivity(50 * UA, 50 * UA * (1 - 0.0005), 0.1) == pytest.approx(-0.5, rel=1e-9)


@pytest.mark.parametrize("base, moved, step", [(0, 1, 1), (50 * UA, 51 * UA, 0), (math.nan, 1, 1), ("x", 1, 1)])
def test_sensitivity_refuses_bad_input(base, moved, step):
    with pytest.raises(MismatchError):
        mismatch.sensitivity(base, moved, step)


# unit and group sigma

def test_equivalent_offsets_recover_the_draws():
    draws = np.array([-2.0, -0.5, 0.0, 1.0, 1.5])
    for slope in (0.3 * UA, -0.3 * UA):
        currents = 2 * UA + slope * draws
        offsets = mismatch.equivalent_offsets(currents, currents + slope * 1.0, 1.0)
        assert offsets == pytest.approx(draws - draws.mean(), abs=1e-12)
        assert mismatch.unit_sigma(offsets) == pytest.approx(np.std(draws, ddof=1), rel=1e-9)


def test_equivalent_offsets_scale_with_the_step():
    currents = np.array([1.0, 2.0, 3.0]) * UA
    # the same current change over a step twice as large is half the slope, so twice the offset
    single = mismatch.equivalent_offsets(currents, currents + 0.1 * UA, 1.0)
    double = mismatch.equivalent_offsets(currents, currents + 0.1 * UA, 2.0)
    assert double == pytest.approx(2 * single, rel=1e-12)
    assert single == pytest.approx([-10.0, 0.0, 10.0], rel=1e-9)


def test_equivalent_offsets_refuse_bad_input():
    with pytest.raises(MismatchError):
        mismatch.equivalent_offsets([1, 2, 3], [1, 2, 3], 1.0)
    with pytest.raises(MismatchError):
        mismatch.equivalent_offsets([1, 2, 3], [1, 2], 1.0)
    with pytest.raises(MismatchError):
        mismatch.equivalent_offsets([1, 2, math.nan], [1.1, 2.1, 3.1], 1.0)


def test_unit_sigma_wants_draws():
    assert mismatch.unit_sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0)
    with pytest.raises(MismatchError):
        mismatch.unit_sigma([1.0, 2.0])


def test_relative_sigma():
    assert mismatch.relative_sigma_pct([49.0, 50.0, 51.0]) == pytest.approx(2.0, rel=1e-12)
    with pytest.raises(MismatchError):
        mismatch.relative_sigma_pct([1.0, -1.0, 2.0])


def test_group_sigma():
    assert mismatch.group_sigma(2.0, 4) == pytest.approx(1.0)
    assert mismatch.group_sigma(3.0, 1) == pytest.approx(3.0)
    for units in (0, 2.5):
        with pytest.raises(MismatchError):
            mismatch.group_sigma(1.0, units)


# contributions and their sum

def test_contribution_and_sum():
    assert mismatch.contribution(0.5, 2.0) == pytest.approx(1.0)
    assert mismatch.contribution(-0.5, 2.0) == pytest.approx(-1.0)
    assert mismatch.rss([3.0, 4.0]) == pytest.approx(5.0)
    assert mismatch.rss([-3.0, 4.0]) == pytest.approx(5.0)
    with pytest.raises(MismatchError):
        mismatch.rss([])
    with pytest.raises(MismatchError):
        mismatch.rss([1.0, math.inf])


def row(group, contribution):
    return Contributor(group, 1, "W 4 L 2", "gate", 1.0, 1.0, "mV", contribution, "%/mV", contribution)


@pytest.mark.parametrize("order", [["small", "large"], ["large", "small"]])
def test_ranked_puts_the_largest_first(order):
    values = {"small": 0.2, "large": -0.9}
    ranking = mismatch.ranked([row(name, values[name]) for name in order])
    assert [entry.group for entry in ranking] == ["large", "small"]


# contributor table

def test_table_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    mismatch.write_table(path, [row("small", 0.1), row("large", -0.8)], "generated")
    assert path.read_text().startswith("# generated\n")
    rows = mismatch.read_table(path)
    assert [entry.group for entry in rows] == ["large", "small"]
    assert rows[0].contribution == pytest.approx(-0.8)


@pytest.mark.parametrize("text", [
    "group,units\nsmall,1\n",
    "# note\ngroup,units,unit,terminal,unit_sigma,sigma,sigma_unit,sensitivity,sensitivity_unit\n",
    "# note\n" + ",".join(mismatch.FIELDS) + "\nsmall,1,W 4 L 2,gate,1.0,one,mV,0.1,%/mV,0.1\n",
    "# note\n" + ",".join(mismatch.FIELDS) + "\nsmall,1,W 4 L 2,gate,1.0,1.0,mV\n",
    "# note\n" + ",".join(mismatch.FIELDS) + "\nsmall,1,W 4 L 2,gate,1.0,1.0,mV,0.1,%/mV,inf\n",
    "# note\n" + ",".join(mismatch.FIELDS) + "\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(MismatchError):
        mismatch.read_table(path)


# mismatch run

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_samples_in_order(tmp_path):
    path = values_file(tmp_path, [
        "spread,tt sample 2,51.0,uA,schematic",
        "other,tt,7,uA,schematic",
        "spread,tt sample 1,49.0,uA,schematic",
        "spread,tt sample 3,50.0,uA,schematic",
    ])
    values = mismatch.read_samples(path, "spread", 3)
    assert list(values) == [49.0, 51.0, 50.0]
    assert mismatch.spread_pct(values) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("lines", [
    ["spread,tt sample 1,49.0,uA,schematic", "spread,tt sample 3,50.0,uA,schematic"],
    ["spread,tt sample 1,49.0,uA,schematic", "spread,tt sample 1,50.0,uA,schematic", "spread,tt sample 2,50.0,uA,schematic"],
    ["spread,tt sample 1,49.0,uA,schematic", "spread,tt sample 2,fifty,uA,schematic"],
    ["spread,tt sample 1,49.0,uA,schematic", "spread,tt sample 2,nan,uA,schematic"],
    ["spread,tt,49.0,uA,schematic", "spread,tt sample 2,50.0,uA,schematic"],
])
def test_bad_samples_fail(tmp_path, lines):
    with pytest.raises(MismatchError):
        mismatch.read_samples(values_file(tmp_path, lines), "spread", 2)


def test_samples_need_their_columns(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nspread,1\n")
    with pytest.raises(MismatchError):
        mismatch.read_samples(path, "spread", 1)


def test_missing_samples_file_fails(tmp_path):
    with pytest.raises(OSError):
        mismatch.read_samples(tmp_path / "absent.csv", "spread", 30)


# netlists

LEAF = """\
* leaf
.subckt leaf VDD VSS BIAS OUT
XMa OUT BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb OUT BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc mid OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends leaf
"""

TOP = """\
.subckt top VDD VSS OUT
xbias VDD VSS bias leaf_bias
xleaf VDD VSS bias OUT leaf
.ends top
"""


def test_offset_source_moves_the_gates():
    text = mismatch.add_offset(LEAF, "leaf", ["XMa", "xmb"], 1, "mm_pair")
    units = mismatch.instances(text, "leaf")
    assert mismatch.nets(units["xma"]) == ["OUT", "BIAS_mm_pair", "VDD", "VDD"]
    assert mismatch.nets(units["xmb"]) == ["OUT", "BIAS_mm_pair", "VDD", "VDD"]
    assert mismatch.nets(units["xmc"]) == ["mid", "OUT", "VDD", "VDD"]
    assert text.splitlines()[-2] == "Vmm_pair BIAS_mm_pair BIAS dc 0"


def test_offset_source_refuses_bad_groups():
    with pytest.raises(MismatchError):
        mismatch.add_offset(LEAF, "leaf", ["XMa", "XMz"], 1, "mm_pair")
    with pytest.raises(MismatchError):
        mismatch.add_offset(LEAF, "leaf", ["XMa", "XMc"], 1, "mm_pair")
    with pytest.raises(MismatchError):
        mismatch.add_offset(LEAF, "other", ["XMa"], 1, "mm_pair")


def test_flat_net_names():
    outer = {"vdd": "vdd", "vss": "0", "out": "out0"}
    assert mismatch.flat_net(TOP, "top", "xleaf", LEAF, "leaf", "mid", outer) == "xdut.xleaf.mid"
    assert mismatch.flat_net(TOP, "top", "xleaf", LEAF, "leaf", "BIAS", outer) == "xdut.bias"
    assert mismatch.flat_net(TOP, "top", "xleaf", LEAF, "leaf", "OUT", outer) == "out0"
    assert mismatch.flat_net(TOP, "top", "xleaf", LEAF, "leaf", "VSS", outer) == "0"
    with pytest.raises(MismatchError):
        mismatch.flat_net(TOP, "top", "xnone", LEAF, "leaf", "BIAS", outer)

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout/reuref_layout.py"


@pytest.fixture(scope="module")
def drawn():
    spec = importlib.util.spec_from_file_location("reuref_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    layout = db.Layout()
    layout.dbu = 0.001
    return module, layout, module.reuref_mirror(layout)


def unit_places(module, layout, cell):
    """(x, y) of every main unit by branch, in unit and row pitches from the array's centre.

    A unit is found by the via that ties its drain to its branch's track over the row.
    """
    pitch = 2 * (module.STRIP + module.UNIT_L)
    length = module.ROW_UNITS * pitch
    rows = len(module.MIRROR_ROWS)
    heights = {round(module.drain_track(net), 3): net for net in module.DRAINS}
    places = {net: [] for net in module.DRAINS}
    for shape in cell.shapes(layout.layer(*module.LAYERS["via"])).each():
        centre = shape.dbbox().center()
        if not 0 < centre.x < length:
            continue
        for row in range(rows):
            net = heights.get(round(centre.y - row * module.ROW_PITCH, 3))
            if net:
                places[net].append(((centre.x - length / 2) / pitch, row - (rows - 1) / 2))
    return places


def test_every_branch_has_two_units_in_every_row(drawn):
    places = unit_places(*drawn)
    for net, units in places.items():
        assert len(units) == 8, net
        for row in (-1.5, -0.5, 0.5, 1.5):
            assert sum(y == row for _, y in units) == 2, (net, row)


@pytest.mark.parametrize("moment, value", [
    (lambda x, y: x, 0), (lambda x, y: y, 0), (lambda x, y: x * y, 0),
    (lambda x, y: abs(x), 20), (lambda x, y: x * x, 66), (lambda x, y: y * y, 10),
])
def test_every_branch_has_the_same_moments(drawn, moment, value):
    for net, units in unit_places(*drawn).items():
        assert sum(moment(x, y) for x, y in units) == pytest.approx(value, abs=1e-6), net

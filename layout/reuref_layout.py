"""Layout of the reuref blocks with klayout.db on the SKY130 layers, one GDS a cell in build/gds."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "met1_label": (68, 5),
}

# drawing rules, um (the kit's Magic DRC section)
GRID = 0.005
CUT = 0.17          # licon and mcon
LICON_SPACE = 0.17
MCON_SPACE = 0.19   # wider than the licon space, so the mcons keep a pitch of their own
STRIP = 0.6         # contacted diffusion between two gates
STRAP = 0.32        # met1 over a contact column, and met1/met2 pads
IMPLANT = 0.125     # nsdm and psdm around diff and tap
ENDCAP = 0.2        # poly past the diffusion
BAR = 0.45          # poly bar that ties the gates below a finger row
BAR_GAP = 0.3       # diffusion to gate bar
CUT_MARGIN = 0.1    # diffusion edge to the first licon
TRACK = 0.4         # met2 track
TRACK_PITCH = 0.75
TRUNK = 0.5         # met1 vertical trunk
BUS = 2.9           # met1 VSS bus over a tap strip, kept under the 3 um wide-metal rules


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, text, x, y):
    index = cell.layout().layer(*LAYERS["met1_label"])
    cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    """Square cuts centred in a box, as many as fit; returns their extent."""
    pitch = size + space
    columns = int((x2 - x1 + space) / pitch + 1e-6)
    rows = int((y2 - y1 + space) / pitch + 1e-6)
    left = snap((x1 + x2 - columns * pitch + space) / 2)
    bottom = snap((y1 + y2 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(cell, layer, x, y, x + size, y + size)
    return left, bottom, left + columns * pitch - space, bottom + rows * pitch - space


# devices

def fingers(cell, x, y, count, width, length):
    """NMOS finger row with its lower left corner at (x, y); returns the strip centres.

    Strips alternate source and drain from the left. The gates reach down to a bar that
    the caller draws with gate_bar, and each strip gets licon, li, mcon and met1.
    """
    strips = [x + STRIP / 2 + index * (STRIP + length) for index in range(count + 1)]
    right = strips[-1] + STRIP / 2
    box(cell, "diff", x, y, right, y + width)
    box(cell, "nsdm", x - IMPLANT, y - IMPLANT, right + IMPLANT, y + width + IMPLANT)
    for centre in strips[:-1]:
        gate = centre + STRIP / 2
        box(cell, "poly", gate, y - BAR_GAP - BAR, gate + length, y + width + ENDCAP)

    for centre in strips:
        low, high = y + CUT_MARGIN, y + width - CUT_MARGIN
        cuts(cell, "licon", centre - CUT / 2, low, centre + CUT / 2, high, CUT, LICON_SPACE)
        box(cell, "li", centre - CUT / 2, low - 0.08, centre + CUT / 2, high + 0.08)
        _, bottom, _, top = cuts(cell, "mcon", centre - CUT / 2, low, centre + CUT / 2, high, CUT, MCON_SPACE)
        box(cell, "met1", centre - STRAP / 2, bottom - 0.06, centre + STRAP / 2, top + 0.06)
    return strips


def gate_bar(cell, x1, x2, y):
    """Poly bar under the finger row whose diffusion starts at y."""
    box(cell, "poly", x1, y - BAR_GAP - BAR, x2, y - BAR_GAP)


def bar_centre(y):
    return y - BAR_GAP - BAR / 2


def poly_contact(cell, x, y):
    # Without npc over it Magic leaves a poly contact open, and neither DRC deck says so.
    box(cell, "licon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    box(cell, "npc", x - CUT / 2 - 0.1, y - CUT / 2 - 0.1, x + CUT / 2 + 0.1, y + CUT / 2 + 0.1)
    box(cell, "li", x - CUT / 2 - 0.08, y - CUT / 2 - 0.08, x + CUT / 2 + 0.08, y + CUT / 2 + 0.08)
    box(cell, "mcon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    box(cell, "met1", x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, y + STRAP / 2)


def via(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "met1", x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, y + STRAP / 2)
    box(cell, "met2", x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, y + STRAP / 2)


def tap(cell, x1, x2, y):
    """Substrate tap strip centred on y, under a met1 bus of the same length."""
    box(cell, "tap", x1, y - 0.25, x2, y + 0.25)
    box(cell, "psdm", x1 - IMPLANT, y - 0.25 - IMPLANT, x2 + IMPLANT, y + 0.25 + IMPLANT)
    cuts(cell, "licon", x1 + CUT_MARGIN, y - CUT / 2, x2 - CUT_MARGIN, y + CUT / 2, CUT, LICON_SPACE)
    box(cell, "li", x1, y - CUT / 2 - 0.08, x2, y + CUT / 2 + 0.08)
    cuts(cell, "mcon", x1 + CUT_MARGIN, y - CUT / 2, x2 - CUT_MARGIN, y + CUT / 2, CUT, MCON_SPACE)
    box(cell, "met1", x1, y - BUS / 2, x2, y + BUS / 2)


def strap(cell, x, y1, y2):
    box(cell, "met1", x - STRAP / 2, y1, x + STRAP / 2, y2)


def track(cell, x1, x2, y):
    box(cell, "met2", x1, y - TRACK / 2, x2, y + TRACK / 2)


def trunk(cell, x, y1, y2, width=TRUNK):
    box(cell, "met1", x - width / 2, y1, x + width / 2, y2)


# reuref_mirror

# Each row holds two units of every branch, mirrored about its centre, and the order from the
# centre outward turns by one place a row, so every branch's centroid is the array's centre.
MIRROR_ROWS = ["R0123", "0123R", "123R0", "23R01"]
BRANCHES = {"R": "sref", "0": "s0", "1": "s1", "2": "s2", "3": "s3"}
DRAINS = list(BRANCHES.values())
OUTPUTS = {"sref": "ISUM", "s0": "IOUT0", "s1": "IOUT1", "s2": "IOUT2", "s3": "IOUT3"}
ROW_UNITS = 12                  # ten units and a dummy at each end
UNIT_W, UNIT_L = 8, 8           # a W 16 L 8 unit is two fingers around its drain
ROW_PITCH = 16.1
DIFF_Y = 3.95                   # over the row's tap strip and gate bar
BAND_DIFF_Y = 6.25              # over the band's tap strip, channel and gate bar
CHANNEL = {"sref": 3.45, "s0": 4.2, "s1": 4.95, "s2": 3.45, "s3": 4.2}
LEFT_TRUNKS = ["sref", "s0", "s1", "ISUM"]
RIGHT_TRUNKS = ["s2", "s3"]


def drain_track(net):
    return DIFF_Y + UNIT_W + ENDCAP + 0.45 + TRACK_PITCH * DRAINS.index(net)


def trunk_x(net):
    if net in LEFT_TRUNKS:
        return -2 - LEFT_TRUNKS.index(net)
    return ROW_UNITS * 2 * (STRIP + UNIT_L) + 2 + RIGHT_TRUNKS.index(net)


def to_trunk(cell, net, contacts, y):
    """met2 track from the contacts at y over to the net's trunk, and the via there."""
    if net in LEFT_TRUNKS:
        track(cell, trunk_x(net) - TRUNK / 2, max(contacts) + STRAP / 2, y)
    else:
        track(cell, min(contacts) - STRAP / 2, trunk_x(net) + TRUNK / 2, y)
    via(cell, trunk_x(net), y)


def mirror_row(cell, base, order):
    y = base + DIFF_Y
    gate = bar_centre(y)
    column_top = y + UNIT_W - CUT_MARGIN
    strips = fingers(cell, -STRIP / 2, y, 2 * ROW_UNITS, UNIT_W, UNIT_L)
    tap(cell, strips[0] - 1, strips[-1] + 1, base + BUS / 2)
    for first, last in ((0, 2), (2, -3), (-3, -1)):
        gate_bar(cell, strips[first] + STRIP / 2, strips[last] - STRIP / 2, y)

    # branches from the centre outward, dummies left at the ends
    units = [None] * ROW_UNITS
    for slot, branch in enumerate(order):
        units[ROW_UNITS // 2 - 1 - slot] = units[ROW_UNITS // 2 + slot] = BRANCHES[branch]

    for source in strips[::2]:
        strap(cell, source, base + BUS / 2, column_top)
    drains = {net: [] for net in DRAINS}
    for unit, net in enumerate(units):
        drain = strips[2 * unit + 1]
        poly_contact(cell, drain, gate)
        if net is None:
            strap(cell, drain, base + BUS / 2, column_top)
            continue
        via(cell, drain, gate)
        strap(cell, drain, y + CUT_MARGIN, base + drain_track(net) + TRACK / 2)
        via(cell, drain, base + drain_track(net))
        drains[net].append(drain)

    for net, contacts in drains.items():
        to_trunk(cell, net, contacts, base + drain_track(net))
    to_trunk(cell, "ISUM", sum(drains.values(), []), gate)
    return strips


def decoupling(cell, x, y, count, width, length, bus):
    """MOS capacitor with every strip strapped down to the VSS bus; returns the gate contacts."""
    strips = fingers(cell, x, y, count, width, length)
    gate_bar(cell, strips[0] + STRIP / 2, strips[-1] - STRIP / 2, y)
    for strip in strips:
        strap(cell, strip, bus, y + width - CUT_MARGIN)
    contacts = [(left + right) / 2 for left, right in zip(strips, strips[1:])]
    for contact in contacts:
        poly_contact(cell, contact, bar_centre(y))
        via(cell, contact, bar_centre(y))
    return strips, contacts


def cascode_band(cell, base):
    """Cascodes, bias diode and decoupling on one tap strip; returns the height of the outputs."""
    y = base + BAND_DIFF_Y
    gate = bar_centre(y)
    bus = base + BUS / 2
    output_y = y + UNIT_W + ENDCAP + 0.35 + TRACK / 2
    bias = []

    # ISUM decoupling, four W 5 L 20 fingers
    strips, contacts = decoupling(cell, 2, y, 4, 5, 20, bus)
    to_trunk(cell, "ISUM", contacts, gate)
    left = strips[0] - 1
    x = strips[-1] + STRIP / 2 + 2

    # cascodes, eight W 8 L 1 fingers each, sources down to their channel track, drains up
    for net, output in OUTPUTS.items():
        strips = fingers(cell, x, y, 8, 8, 1)
        gate_bar(cell, strips[0] + STRIP / 2, strips[-1] - STRIP / 2, y)
        for source in strips[::2]:
            strap(cell, source, base + CHANNEL[net] - STRAP / 2, y + 8 - CUT_MARGIN)
            via(cell, source, base + CHANNEL[net])
        for drain in strips[1::2]:
            poly_contact(cell, drain, gate)
            via(cell, drain, gate)
            strap(cell, drain, y + CUT_MARGIN, output_y + TRACK / 2)
            via(cell, drain, output_y)
        to_trunk(cell, net, strips[::2], base + CHANNEL[net])
        bias += strips[1::2]
        if output == "ISUM":
            to_trunk(cell, "ISUM", strips[1::2], output_y)
            label(cell, "ISUM", trunk_x("ISUM"), output_y)
        else:
            track(cell, strips[1] - STRAP / 2, strips[-2] + STRAP / 2, output_y)
            label(cell, output, strips[1], y + 4)
        x = strips[-1] + STRIP / 2 + 1.5

    # bias diode, W 1 L 4, drain strapped down to its gate
    strips = fingers(cell, x, y, 1, 1, 4)
    gate_bar(cell, strips[0] + STRIP / 2, strips[1] - STRIP / 2, y)
    middle = (strips[0] + strips[1]) / 2
    poly_contact(cell, middle, gate)
    strap(cell, strips[0], bus, y + 1 - CUT_MARGIN)
    strap(cell, strips[1], gate, y + 1 - CUT_MARGIN)
    for contact in (middle, strips[1]):
        via(cell, contact, gate)
    label(cell, "IBIAS", strips[1], y + 0.5)
    bias += [middle, strips[1]]
    x = strips[-1] + STRIP / 2 + 1.5

    # IBIAS decoupling, two W 5 L 10 fingers
    strips, contacts = decoupling(cell, x, y, 2, 5, 10, bus)
    track(cell, min(bias) - STRAP / 2, max(bias + contacts) + STRAP / 2, gate)

    tap(cell, left, strips[-1] + 1, bus)
    return output_y


def reuref_mirror(layout):
    cell = layout.create_cell("reuref_mirror")
    for row, order in enumerate(MIRROR_ROWS):
        strips = mirror_row(cell, row * ROW_PITCH, order)
    band = len(MIRROR_ROWS) * ROW_PITCH
    top = cascode_band(cell, band)

    # VSS comes in at the centre of the array, on the middle source strip of every row
    centre = strips[ROW_UNITS]
    trunk(cell, centre, BUS / 2, band + BUS / 2, width=2)
    label(cell, "VSS", centre, band / 2)

    # trunks from the rows' tracks up to the cascode band
    for net in LEFT_TRUNKS + RIGHT_TRUNKS:
        if net == "ISUM":
            low, high = bar_centre(DIFF_Y), top
        else:
            low, high = drain_track(net), band + CHANNEL[net]
        trunk(cell, trunk_x(net), low - TRUNK / 2, high + TRUNK / 2)
    return cell


CELLS = {"reuref_mirror": reuref_mirror}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(CELLS), help=f"cells to draw (default: {' '.join(CELLS)})")
    parser.add_argument("--out", type=Path, default=ROOT / "build/gds")
    args = parser.parse_args()
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        sys.exit(f"no layout for {', '.join(unknown)}; known: {', '.join(CELLS)}")

    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        layout = db.Layout()
        layout.dbu = 0.001
        CELLS[name](layout)
        layout.write(str(args.out / f"{name}.gds"))
        print(f"{args.out / name}.gds")


if __name__ == "__main__":
    main()

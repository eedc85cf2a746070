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
    "nwell": (64, 20), "lvtn": (125, 44), "met1_label": (68, 5),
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

def fingers(cell, x, y, count, width, length, implant="nsdm"):
    """Finger row with its lower left corner at (x, y); returns the strip centres.

    Strips alternate source and drain from the left. The gates reach down to a bar that
    the caller draws with gate_bar, and each strip gets licon, li, mcon and met1.
    """
    strips = [x + STRIP / 2 + index * (STRIP + length) for index in range(count + 1)]
    right = strips[-1] + STRIP / 2
    box(cell, "diff", x, y, right, y + width)
    box(cell, implant, x - IMPLANT, y - IMPLANT, right + IMPLANT, y + width + IMPLANT)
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


def tap(cell, x1, x2, y, implant="psdm", bus=BUS):
    """Tap strip centred on y, under a met1 bus of the same length (nsdm for an n-well tap)."""
    box(cell, "tap", x1, y - 0.25, x2, y + 0.25)
    box(cell, implant, x1 - IMPLANT, y - 0.25 - IMPLANT, x2 + IMPLANT, y + 0.25 + IMPLANT)
    cuts(cell, "licon", x1 + CUT_MARGIN, y - CUT / 2, x2 - CUT_MARGIN, y + CUT / 2, CUT, LICON_SPACE)
    box(cell, "li", x1, y - CUT / 2 - 0.08, x2, y + CUT / 2 + 0.08)
    cuts(cell, "mcon", x1 + CUT_MARGIN, y - CUT / 2, x2 - CUT_MARGIN, y + CUT / 2, CUT, MCON_SPACE)
    box(cell, "met1", x1, y - bus / 2, x2, y + bus / 2)


def strap(cell, x, y1, y2):
    box(cell, "met1", x - STRAP / 2, y1, x + STRAP / 2, y2)


def track(cell, x1, x2, y):
    box(cell, "met2", x1, y - TRACK / 2, x2, y + TRACK / 2)


def trunk(cell, x, y1, y2, width=TRUNK):
    box(cell, "met1", x - width / 2, y1, x + width / 2, y2)


# reuref_mirror

# Rows from the bottom, left to right. Every row holds two units of every branch, and over its
# eight units every branch has the same sums of x, y, |x|, x squared, y squared and xy from the
# array's centre, so a linear or quadratic gradient moves every branch alike, and a VSS bus drop
# that grows with |x| nearly so.
MIRROR_ROWS = ["R12132030R", "3003RR2112", "20R2103R13", "13R2013R20"]
BRANCHES = {"R": "sref", "0": "s0", "1": "s1", "2": "s2", "3": "s3"}
DRAINS = list(BRANCHES.values())
OUTPUTS = {"sref": "ISUM", "s0": "IOUT0", "s1": "IOUT1", "s2": "IOUT2", "s3": "IOUT3"}
ROW_UNITS = 12                  # ten units and a dummy at each end
UNIT_W, UNIT_L = 6.5, 10        # a W 13 L 10 unit is two fingers around its drain
CASCODE_W = 8                   # finger of the W 64 cascodes
ROW_PITCH = 14.6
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

    # both halves from the centre outward, dummies left at the ends
    units = [None] * ROW_UNITS
    half = len(order) // 2
    for slot in range(half):
        units[ROW_UNITS // 2 - 1 - slot] = BRANCHES[order[half - 1 - slot]]
        units[ROW_UNITS // 2 + slot] = BRANCHES[order[half + slot]]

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


def decoupling(cell, x, y, count, width, length, bus, implant="nsdm"):
    """MOS capacitor with every strip strapped down to its bus; returns the gate contacts."""
    strips = fingers(cell, x, y, count, width, length, implant)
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
    output_y = y + CASCODE_W + ENDCAP + 0.35 + TRACK / 2
    bias = []

    # ISUM decoupling, four W 5 L 20 fingers
    strips, contacts = decoupling(cell, 2, y, 4, 5, 20, bus)
    to_trunk(cell, "ISUM", contacts, gate)
    left = strips[0] - 1
    x = strips[-1] + STRIP / 2 + 2

    # cascodes, eight W 8 L 1 fingers each, sources down to their channel track, drains up
    for net, output in OUTPUTS.items():
        strips = fingers(cell, x, y, 8, CASCODE_W, 1)
        gate_bar(cell, strips[0] + STRIP / 2, strips[-1] - STRIP / 2, y)
        for source in strips[::2]:
            strap(cell, source, base + CHANNEL[net] - STRAP / 2, y + CASCODE_W - CUT_MARGIN)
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
            label(cell, output, strips[1], y + CASCODE_W / 2)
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


# reuref_ptat

# 1 is XM1 and 2 a unit of XM2, every unit a four-finger island in the same orientation
PAIR_ROWS = ["222", "212", "222"]
PAIR_W, PAIR_L = 18, 0.5
# mirror units, 1 for XMP1 (drain p1) and 2 for XMP2 (the diode), crossed between the rows
# A unit stays one W 8 finger, like the pbias copies elsewhere, because narrower fingers fall
# in another model bin and carry up to 5% more current at the same gate voltage.
PMOS_ROWS = ["12121", "21212"]
PMOS_W, PMOS_L = 8, 4
PAIR_GAP, GAP = 1.0, 0.8        # between islands
BAND = 24.5                     # pair and capacitor bands, W 20 at most
SMALL_BAND = 14.5               # cascode and mirror bands, W 10 at most
CAP_TAP = 3 * BAND + 0.25       # n-tap over the capacitors
CASCODE_BASE = 3 * BAND + 1.0
PMOS_BASE = CASCODE_BASE + 15.0  # half a micron more, for the well edge over the NMOS
MIDDLE = 24.0                   # left half's buses end here
RIGHT = 30.7                    # right half's first diffusion
WELL_RIGHT = 75.5
# met1 trunks beside the pair, in the middle column and on the right edge
COLUMNS = {"NR1": -3.2, "n2": -2.2, "NGATE": -1.2,
           "VSS": 25.0, "PCAS": 26.3, "PBIAS": 27.3, "ncasn": 28.3, "p1": 29.3, "VDD": 74.5}
# track heights over a row's diffusion
NR1_TRACK, N2_TRACK = 6, 12
P1_TRACK, PCAS_TRACK, PBIAS_TRACK, NCASN_TRACK, NGATE_TRACK = 2.5, 4, 5.5, 7, 8.5


def to_column(cell, net, x, y):
    """met2 track from the farthest contact at x over to the net's trunk, and the via there."""
    column = COLUMNS[net]
    track(cell, min(x, column) - STRAP / 2, max(x, column) + STRAP / 2, y)
    via(cell, column, y)


def bus_to(cell, net, x, base):
    """A row's bus carried on in met1 to its supply trunk."""
    box(cell, "met1", min(x, COLUMNS[net]), base, max(x, COLUMNS[net] + 0.5), base + BUS)


def dummy(cell, x, y, width, length, bus, implant="nsdm"):
    """One finger with gate, source and drain strapped to the bus; returns its right edge."""
    strips = fingers(cell, x, y, 1, width, length, implant)
    gate_bar(cell, strips[0] + STRIP / 2, strips[1] - STRIP / 2, y)
    middle = (strips[0] + strips[1]) / 2
    poly_contact(cell, middle, bar_centre(y))
    strap(cell, middle, bus, bar_centre(y))
    for strip in strips:
        strap(cell, strip, bus, y + width - CUT_MARGIN)
    return strips[-1] + STRIP / 2


def pair_row(cell, base, order):
    """Three units between two dummies; returns the middle source strip of XM1 if the row holds it."""
    y = base + DIFF_Y
    gate = bar_centre(y)
    bus = base + BUS / 2
    top = y + PAIR_W - CUT_MARGIN
    x = dummy(cell, 0, y, PAIR_W, PAIR_L, bus) + PAIR_GAP
    first = x
    sources, drains, xm1 = [], [], None
    for unit in order:
        strips = fingers(cell, x, y, 4, PAIR_W, PAIR_L)
        for drain in strips[1::2]:
            poly_contact(cell, drain, gate)
            via(cell, drain, gate)
        if unit == "1":
            for source in strips[::2]:
                strap(cell, source, bus, top)
            for drain in strips[1::2]:
                strap(cell, drain, gate, top)
            xm1 = strips[2]
        else:
            for source in strips[::2]:
                via(cell, source, y + NR1_TRACK)
            for drain in strips[1::2]:
                via(cell, drain, y + N2_TRACK)
            sources += strips[::2]
            drains += strips[1::2]
        x = strips[-1] + STRIP / 2 + PAIR_GAP
    gate_bar(cell, first + STRIP, strips[-1] - STRIP / 2, y)
    end = dummy(cell, x, y, PAIR_W, PAIR_L, bus)

    tap(cell, -0.7, end + 0.7, bus)
    bus_to(cell, "VSS", end + 0.7, base)
    to_column(cell, "NR1", max(sources), y + NR1_TRACK)
    to_column(cell, "n2", max(drains), y + N2_TRACK)
    to_column(cell, "NGATE", strips[3], gate)
    return xm1


def capacitor_band(cell, base, net):
    """Two W 20 L 20 fingers of a gate line's decoupling to VDD."""
    y = base + DIFF_Y
    strips, contacts = decoupling(cell, RIGHT, y, 2, 20, 20, base + BUS / 2, "psdm")
    tap(cell, strips[0] - 1, strips[-1] + 1, base + BUS / 2, "nsdm")
    bus_to(cell, "VDD", strips[-1] + 1, base)
    to_column(cell, net, max(contacts), bar_centre(y))
    return strips


def ncas_band(cell, base):
    """XM2cas, the pcas sink, the ncasn diode and XCnc, all on one ncasn gate bar."""
    y = base + DIFF_Y
    gate = bar_centre(y)
    bus = base + BUS / 2

    # XM2cas, sources on n2 from the pair, drains on pbias
    cascode = fingers(cell, 0, y, 4, 10, 0.5)
    for source in cascode[::2]:
        via(cell, source, y + 2)
    for drain in cascode[1::2]:
        via(cell, drain, y + 8)
    to_column(cell, "n2", cascode[-1], y + 2)
    to_column(cell, "PBIAS", cascode[1], y + 8)

    # XMNpcc over XMNpc, joined on pcs
    upper = fingers(cell, cascode[-1] + STRIP / 2 + GAP, y, 2, 10, 2)
    lower = fingers(cell, upper[-1] + STRIP / 2 + GAP, y, 1, 2.8, 4)
    for contact in upper[::2] + lower[1:]:
        via(cell, contact, y + 1.4)
    track(cell, upper[0] - STRAP / 2, lower[1] + STRAP / 2, y + 1.4)
    via(cell, upper[1], y + 5)
    to_column(cell, "PCAS", upper[1], y + 5)
    strap(cell, lower[0], bus, y + 2.8 - CUT_MARGIN)

    # XMNnc, drain down to the bar
    diode = fingers(cell, lower[-1] + STRIP / 2 + GAP, y, 1, 1, 4)
    strap(cell, diode[0], bus, y + 1 - CUT_MARGIN)
    poly_contact(cell, diode[1], gate)
    strap(cell, diode[1], gate, y + 1 - CUT_MARGIN)
    tap(cell, -0.7, diode[1] + 1, bus)
    bus_to(cell, "VSS", diode[1] + 1, base)

    # XCnc, two W 10 L 20 fingers, its bus joined over the middle column
    strips, _ = decoupling(cell, RIGHT, y, 2, 10, 20, bus)
    tap(cell, strips[0] - 1, strips[-1] + 1, bus)
    track(cell, COLUMNS["VSS"], strips[0], bus)
    for contact in (COLUMNS["VSS"], strips[0]):
        via(cell, contact, bus)

    gate_bar(cell, cascode[0] + STRIP / 2, strips[-1] - STRIP / 2, y)
    poly_contact(cell, COLUMNS["ncasn"], gate)


def pcas_band(cell, base):
    """XMP1cas and the pcas diode XMPpc on one bar, and the ncasn feed XMPnc."""
    y = base + DIFF_Y
    gate = bar_centre(y)
    bus = base + BUS / 2

    # XMP1cas, sources on p1 from the mirror, drain on NGATE
    cascode = fingers(cell, 0, y, 2, 10, 0.5, "psdm")
    for source in cascode[::2]:
        via(cell, source, y + P1_TRACK)
    via(cell, cascode[1], y + NGATE_TRACK)
    to_column(cell, "p1", cascode[0], y + P1_TRACK)
    to_column(cell, "NGATE", cascode[1], y + NGATE_TRACK)

    diode = fingers(cell, cascode[-1] + STRIP / 2 + GAP, y, 1, 1, 2.4, "psdm")
    strap(cell, diode[0], bus, y + 1 - CUT_MARGIN)
    poly_contact(cell, diode[1], gate)
    strap(cell, diode[1], gate, y + PCAS_TRACK)
    via(cell, diode[1], y + PCAS_TRACK)
    to_column(cell, "PCAS", diode[1], y + PCAS_TRACK)
    gate_bar(cell, cascode[0] + STRIP / 2, diode[1] + STRIP / 2, y)

    feed = fingers(cell, diode[-1] + STRIP / 2 + GAP, y, 1, PMOS_W, PMOS_L, "psdm")
    strap(cell, feed[0], bus, y + PMOS_W - CUT_MARGIN)
    via(cell, feed[1], y + NCASN_TRACK)
    to_column(cell, "ncasn", feed[1], y + NCASN_TRACK)
    gate_bar(cell, feed[0] + STRIP / 2, feed[1] - STRIP / 2, y)
    middle = (feed[0] + feed[1]) / 2
    poly_contact(cell, middle, gate)
    via(cell, middle, gate)
    to_column(cell, "PBIAS", middle, gate)

    # VDD over the middle column to the mirror's bus
    tap(cell, -0.7, MIDDLE, bus, "nsdm")
    track(cell, MIDDLE - 0.5, RIGHT - 0.4, bus)
    for contact in (MIDDLE - 0.5, RIGHT - 0.4):
        via(cell, contact, bus)


def pmos_row(cell, base, order):
    y = base + DIFF_Y
    gate = bar_centre(y)
    bus = base + BUS / 2
    top = y + PMOS_W - CUT_MARGIN
    x = dummy(cell, RIGHT, y, PMOS_W, PMOS_L, bus, "psdm") + GAP
    first = x
    drains = {"p1": [], "PBIAS": []}
    for unit in order:
        source, drain = fingers(cell, x, y, 1, PMOS_W, PMOS_L, "psdm")
        strap(cell, source, bus, top)
        if unit == "2":
            poly_contact(cell, drain, gate)
            strap(cell, drain, gate, top)
            via(cell, drain, y + PBIAS_TRACK)
            drains["PBIAS"].append(drain)
        else:
            via(cell, drain, y + P1_TRACK)
            drains["p1"].append(drain)
        x = drain + STRIP / 2 + GAP
    gate_bar(cell, first + STRIP, x - GAP, y)
    end = dummy(cell, x, y, PMOS_W, PMOS_L, bus, "psdm")

    tap(cell, RIGHT - 0.7, end + 0.7, bus, "nsdm")
    bus_to(cell, "VDD", end + 0.7, base)
    to_column(cell, "p1", max(drains["p1"]), y + P1_TRACK)
    to_column(cell, "PBIAS", max(drains["PBIAS"]), y + PBIAS_TRACK)


def reuref_ptat(layout):
    cell = layout.create_cell("reuref_ptat")
    for row, order in enumerate(PAIR_ROWS):
        centre = pair_row(cell, row * BAND, order)
        if centre is not None:
            xm1 = (centre, row * BAND + BUS / 2)
    for row, net in enumerate(["PCAS", "PCAS", "PBIAS"]):
        strips = capacitor_band(cell, row * BAND, net)
    tap(cell, strips[0] - 1, strips[-1] + 1, CAP_TAP, "nsdm", bus=0.6)
    box(cell, "met1", strips[-1] + 1, CAP_TAP - 0.3, COLUMNS["VDD"], CAP_TAP + 0.3)
    ncas_band(cell, CASCODE_BASE)
    pcas_band(cell, PMOS_BASE)
    for row, order in enumerate(PMOS_ROWS):
        pmos_row(cell, PMOS_BASE + row * SMALL_BAND, order)

    # n-wells, every PMOS in them low-threshold
    top = PMOS_BASE + SMALL_BAND + DIFF_Y + PMOS_W + 0.55
    for x1, y1, x2, y2 in ((MIDDLE - 0.4, 0, WELL_RIGHT, CAP_TAP + 0.45), (-1, PMOS_BASE - 0.5, WELL_RIGHT, top)):
        box(cell, "nwell", x1, y1, x2, y2)
        box(cell, "lvtn", x1, y1, x2, y2)

    # trunks, from each net's lowest track to its highest
    pair_y = [row * BAND + DIFF_Y for row in range(3)]
    cascode_y = CASCODE_BASE + DIFF_Y
    pmos_y = [PMOS_BASE + row * SMALL_BAND + DIFF_Y for row in range(2)]
    spans = {
        "NR1": (pair_y[0] + NR1_TRACK, pair_y[2] + NR1_TRACK),
        "n2": (pair_y[0] + N2_TRACK, cascode_y + 2),
        "NGATE": (bar_centre(pair_y[0]), pmos_y[0] + NGATE_TRACK),
        "PCAS": (bar_centre(pair_y[0]), pmos_y[0] + PCAS_TRACK),
        "PBIAS": (bar_centre(pair_y[2]), pmos_y[1] + PBIAS_TRACK),
        "ncasn": (bar_centre(cascode_y), pmos_y[0] + NCASN_TRACK),
        "p1": (pmos_y[0] + P1_TRACK, pmos_y[1] + P1_TRACK),
    }
    for net, (low, high) in spans.items():
        trunk(cell, COLUMNS[net], low - TRUNK / 2, high + TRUNK / 2)
    trunk(cell, COLUMNS["VSS"], 0, CASCODE_BASE + BUS, width=1)
    trunk(cell, COLUMNS["VDD"], 0, PMOS_BASE + SMALL_BAND + BUS, width=1)

    # ports; VSS under XM1 and VDD where the mirror's buses meet, where the level above connects
    label(cell, "VSS", *xm1)
    label(cell, "VDD", COLUMNS["VDD"], PMOS_BASE + BUS / 2)
    for net in ("NR1", "NGATE", "PCAS", "PBIAS"):
        label(cell, net, COLUMNS[net], sum(spans[net]) / 2)
    return cell


CELLS = {"reuref_mirror": reuref_mirror, "reuref_ptat": reuref_ptat}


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

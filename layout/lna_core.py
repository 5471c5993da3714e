"""Draw lna_core: kit PCells placed by hand, wired by hand-placed rectangles and vias.

Run with the project's venv: python layout/lna_core.py build/gds/lna_core.gds doc/lna_core.png
"""
import math
import os
import sys
import tempfile

import gdstk

# layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
SUBSTRATE = (40, 0)
EXTBLOCK = (111, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
METAL_NAMES = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# via size, space and enclosure by the metal below and above, in um
# via1 to via4 are kept 0.29 um apart, because arrays over 3 x 3 cuts need it (V1.b1 to V4.b1)
VIA_RULES = [
    (0.19, 0.29, 0.05, 0.05),
    (0.19, 0.29, 0.05, 0.05),
    (0.19, 0.29, 0.05, 0.05),
    (0.19, 0.29, 0.05, 0.05),
    (0.42, 0.42, 0.1, 0.42),
    (0.9, 1.06, 0.5, 0.5),
]

# sheet resistance of each metal in ohm a square, high end of the kit's extraction table
SHEET_OHM = [0.135, 0.103, 0.103, 0.103, 0.103, 0.021, 0.015]


class PcellMaker:
    """Kit PCells from KLayout's Python module, one at a time, each read back as a static gdstk cell."""

    def __init__(self, library):
        import pya
        kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
        sys.path += [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.pya = pya
        self.library = library
        self.cache = {}

    def __call__(self, name, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key in self.cache:
            return self.cache[key]
        layout = self.pya.Layout()
        layout.dbu = 0.001
        variant = layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        index = layout.convert_cell_to_static(variant.cell_index())
        layout.rename_cell(index, name)
        layout.delete_cell(variant.cell_index())
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, name + ".gds")
            layout.write(path)
            cell = gdstk.read_gds(path).cells[0]
        # the pcell's own text layers are markers, not ports
        cell.remove(*[label for label in cell.labels])
        self.library.add(cell)
        self.cache[key] = cell
        return cell


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def fill_cuts(cell, layer, x0, y0, x1, y1, size, space):
    """An array of square cuts centred in the box."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) // pitch) + 1)
    rows = max(1, int((y1 - y0 - size) // pitch) + 1)
    sx = x0 + (x1 - x0 - (columns - 1) * pitch - size) / 2
    sy = y0 + (y1 - y0 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x = round(sx + i * pitch, 3)
            y = round(sy + j * pitch, 3)
            rect(cell, layer, x, y, x + size, y + size)


def via_stack(cell, x0, y0, x1, y1, bottom, top):
    """Metal bottom..top (1 = Metal1) over the box, with via arrays between them."""
    for level in range(bottom, top + 1):
        rect(cell, METALS[level - 1], x0, y0, x1, y1)
    for level in range(bottom, top):
        size, space, below, above = VIA_RULES[level - 1]
        inset = max(below, above)
        fill_cuts(cell, VIAS[level - 1], x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, space)


def label(cell, level, x, y, text):
    """Port label on the metal's text layer, over drawn metal."""
    cell.add(gdstk.Label(text, (x, y), layer=METALS[level - 1][0], texttype=25))


def ptap(cell, x0, y0, x1, y1):
    """Substrate tie: p+ active with contacts under Metal1."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    rect(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    rect(cell, METALS[0], x0, y0, x1, y1)
    fill_cuts(cell, CONT, x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07, 0.16, 0.2)


def bus_resistance(level, length, width):
    return SHEET_OHM[level - 1] * length / width


def draw_stage(top, pcell, x, y):
    """draws the block into gdstk cell `top` with its lower-left corner at (x, y)"""
    row_cell = pcell("stage_row", "nmos", w="250u", l="0.13u", ng="50")
    dummy_cell = pcell("stage_dummy", "nmos", w="5u", l="0.13u", ng="1")
    cap_cell = pcell("stage_cmim", "cmim", w="41u", l="41u")
    metal = [None] + METALS
    via = [None] + VIAS

    # capacitors: dc block below, cascode gate bypass above
    pitch = 43.0
    cap_x = x + 6.6
    for row in range(2):
        cap_y = y + 0.6 + pitch * row
        for column in range(4):
            top.add(gdstk.Reference(cap_cell, (cap_x + pitch * column, cap_y)))
        for column in range(3):
            left = cap_x + pitch * column
            rect(top, metal[5], left + 41.0, cap_y - 0.6, left + 43.0, cap_y + 41.6)
            rect(top, metal[6], left + 40.0, cap_y + 15.0, left + 44.0, cap_y + 26.0)

    # in landing, tied to the dc block top plates
    via_stack(top, x, y + 18.0, x + 5.0, y + 23.0, 3, 6)
    rect(top, metal[6], x, y + 18.0, x + 8.0, y + 23.0)

    # device column
    cx = x + 178.0
    rx = cx + 6.31
    row_length = 25.8
    middle = rx + row_length / 2
    right = cx + 38.2
    top_edge = y + 85.2
    m1_bottom, m1_top, m2_bottom = y + 33.0, y + 39.2, y + 50.1

    # gate bands sit beside source stripes and the cascode gate band, never beside the
    # cascode node, to keep wiring out of the gate-drain capacitance of m1
    # each row: (active bottom, gate band below or above, net of even columns,
    # net of lower stripe, net of upper stripe)
    rows = [
        (m1_bottom, -1, "src", "src", "cascode"),
        (m1_top, 1, "src", "cascode", "src"),
        (m2_bottom, -1, "cascode", "cascode", "drain"),
    ]
    bands = []
    source_stripes = []
    for bottom, side, even_net, lower_net, upper_net in rows:
        top.add(gdstk.Reference(row_cell, (rx, bottom)))
        stripes = {lower_net: (bottom, bottom + 2.3), upper_net: (bottom + 2.7, bottom + 5.0)}

        # fingers widened for via1
        for k in range(51):
            centre = rx + 0.15 + 0.51 * k
            rect(top, metal[1], centre - 0.105, bottom, centre + 0.105, bottom + 5.0)
            net = even_net if k % 2 == 0 else next(n for n in stripes if n != even_net)
            low, high = stripes[net]
            for i in range(5):
                cut = low + 0.08 + 0.48 * i
                rect(top, via[1], centre - 0.095, cut, centre + 0.095, cut + 0.19)

        # stripes on metal2 to metal4, the cascode ones of m1 drawn later as one plate
        for net, (low, high) in stripes.items():
            if net == "cascode" and bottom != m2_bottom:
                continue
            if net == "src":
                source_stripes.append((low, high))
            for level in (2, 3, 4):
                rect(top, metal[level], rx, low, rx + row_length, high)
            for level in (2, 3):
                fill_cuts(top, via[level], rx + 0.05, low + 0.05, rx + row_length - 0.05, high - 0.05,
                          *VIA_RULES[level - 1][:2])

        # gate bar and band
        if side < 0:
            bar, band = (bottom - 0.62, bottom - 0.18), (bottom - 2.7, bottom - 0.3)
            band_cuts = (band[0], bottom - 0.75)
        else:
            bar, band = (bottom + 5.18, bottom + 5.62), (bottom + 5.3, bottom + 7.7)
            band_cuts = (bottom + 5.75, band[1])
        rect(top, GATPOLY, rx + 0.255, bar[0], rx + 25.545, bar[1])
        for k in range(50):
            centre = rx + 0.405 + 0.51 * k
            rect(top, CONT, centre - 0.08, bar[0] + 0.14, centre + 0.08, bar[0] + 0.3)
        rect(top, metal[1], rx + 0.2, band[0], rx + 25.6, band[1])
        fill_cuts(top, via[1], rx + 0.25, band_cuts[0] + 0.05, rx + 25.55, band_cuts[1] - 0.05, 0.19, 0.29)
        fill_cuts(top, via[2], rx + 0.25, band[0] + 0.05, rx + 25.55, band[1] - 0.05, 0.19, 0.29)
        bands.append(band)

        # dummies with gate, source and drain on vss
        for dummy_x in (rx - 1.11, rx + row_length + 0.3):
            top.add(gdstk.Reference(dummy_cell, (dummy_x, bottom)))
            pad = (bottom + 5.18, bottom + 5.62) if side < 0 else (bottom - 0.62, bottom - 0.18)
            rect(top, GATPOLY, dummy_x + 0.255, pad[0], dummy_x + 0.555, pad[1])
            rect(top, CONT, dummy_x + 0.325, pad[0] + 0.14, dummy_x + 0.485, pad[0] + 0.3)
            if side < 0:
                rect(top, metal[1], dummy_x + 0.07, bottom + 4.9, dummy_x + 0.74, pad[1])
            else:
                rect(top, metal[1], dummy_x + 0.07, pad[0], dummy_x + 0.74, bottom + 0.1)
        rect(top, metal[1], cx + 4.0, bottom + 2.0, rx - 0.9, bottom + 3.0)
        rect(top, metal[1], rx + row_length + 0.9, bottom + 2.0, cx + 34.2, bottom + 3.0)

    # substrate ring
    ring = (y + 27.0, y + 59.0)
    ptap(top, cx + 3.6, ring[0], cx + 4.6, ring[1])
    ptap(top, cx + 33.82, ring[0], cx + 34.82, ring[1])
    for low in (ring[0], ring[1] - 1.0):
        ptap(top, cx + 5.0, low, cx + 33.42, low + 1.0)
        rect(top, metal[1], cx + 3.6, low, cx + 34.82, low + 1.0)

    # source: both stripes to metal5, out at the bottom on topmetal1 from the middle
    for low, high in source_stripes:
        rect(top, metal[5], rx, low, rx + row_length, high)
        fill_cuts(top, via[4], rx + 0.05, low + 0.05, rx + row_length - 0.05, high - 0.05, 0.19, 0.29)
        fill_cuts(top, via[5], middle - 3.58, low + 0.42, middle + 3.58, high - 0.42, 0.42, 0.42)
    rect(top, metal[6], middle - 4.0, y, middle + 4.0, source_stripes[1][1])
    via_stack(top, middle - 4.0, y, middle + 4.0, y + 3.0, 3, 6)

    # cascode node: m1 plate between the rows, joined to m2 on topmetal1
    plate = (m1_bottom + 2.7, m1_top + 2.3)
    for level in (2, 3, 4, 5):
        rect(top, metal[level], rx, plate[0], rx + row_length, plate[1])
    for level in (2, 3, 4):
        fill_cuts(top, via[level], rx + 0.05, plate[0] + 0.05, rx + row_length - 0.05, plate[1] - 0.05,
                  *VIA_RULES[level - 1][:2])
    for offset in (-8.0, 8.0):
        strap = (middle + offset - 1.5, middle + offset + 1.5)
        fill_cuts(top, via[5], strap[0] + 0.42, plate[0] + 0.42, strap[1] - 0.42, plate[1] - 0.42, 0.42, 0.42)
        via_stack(top, strap[0], m2_bottom, strap[1], m2_bottom + 2.3, 4, 6)
        rect(top, metal[6], strap[0], plate[0], strap[1], m2_bottom + 2.3)

    # drain stripe and its exit to the top edge
    drain = (m2_bottom + 2.7, m2_bottom + 5.0)
    rect(top, metal[5], rx, drain[0], rx + row_length, drain[1])
    fill_cuts(top, via[4], rx + 0.05, drain[0] + 0.05, rx + row_length - 0.05, drain[1] - 0.05, 0.19, 0.29)
    via_stack(top, middle - 3.0, drain[1] + 0.3, middle + 3.0, top_edge, 4, 5)
    rect(top, metal[4], middle - 3.0, drain[1], middle + 3.0, drain[1] + 0.3)
    rect(top, metal[5], middle - 3.0, drain[1], middle + 3.0, drain[1] + 0.3)

    # gate: bands to the right-hand landing, fed from the dc block at the middle
    for low, high in bands[:2]:
        for level in (2, 3):
            rect(top, metal[level], rx + 0.2, low, right, high)
        via_stack(top, cx, low, middle + 1.5, high, 4, 5)
        fill_cuts(top, via[3], middle - 1.45, low + 0.05, middle + 1.45, high - 0.05, 0.19, 0.29)
    for level in (2, 3):
        rect(top, metal[level], right - 3.0, bands[0][0], right, bands[1][1])
    for level in (4, 5):
        rect(top, metal[level], cx, bands[0][1], cx + 3.0, bands[1][0])
    rect(top, metal[5], x + 176.0, bands[0][0], cx + 3.0, y + 42.2)

    # cascode gate: band to the right-hand landing and to the bypass top plates
    low, high = bands[2]
    for level in (2, 3):
        rect(top, metal[level], cx, low, right, high)
    via_stack(top, cx, low, cx + 3.0, high, 2, 6)
    rect(top, metal[6], x + 175.5, low, cx + 3.0, high)

    # vss: ring to the bypass bottom plates and to the landing
    via_stack(top, cx, ring[1] - 1.4, cx + 3.0, ring[1] + 1.6, 1, 5)
    rect(top, metal[1], cx, ring[1] - 1.0, cx + 4.6, ring[1])
    rect(top, metal[5], x + 176.0, ring[1] - 1.4, cx + 3.0, ring[1] + 1.6)
    via_stack(top, right - 3.0, ring[0], right, ring[0] + 2.6, 1, 4)
    rect(top, metal[1], cx + 34.0, ring[0], right, ring[0] + 1.0)

    # source bus: each row's stripe is fed from its middle on four levels
    width = source_stripes[0][1] - source_stripes[0][0]
    conductance = sum(1 / bus_resistance(level, row_length / 2, width) for level in (2, 3, 4, 5))
    print(f"source bus resistance = {1 / conductance:.3f} ohm")

    landings = {
        "in": (4, (x, y + 18.0, x + 5.0, y + 23.0)),
        "gate": (3, (right - 3.0, y + 37.0, right, y + 40.0)),
        "cas_gate": (3, (right - 3.0, low, right, high)),
        "src": (4, (middle - 4.0, y, middle + 4.0, y + 3.0)),
        "drain": (4, (middle - 3.0, top_edge - 3.0, middle + 3.0, top_edge)),
        "vss": (4, (right - 3.0, ring[0], right, ring[0] + 2.6)),
    }
    return {net: (level, tuple(round(v, 3) for v in box)) for net, (level, box) in landings.items()}


def draw_detector(top, pcell, x, y):
    """draws lna_detector into gdstk cell `top` with its lower-left corner at (x, y)"""

    def box(layer, x0, y0, x1, y1):
        rect(top, layer, x + x0, y + y0, x + x1, y + y1)

    def stack(x0, y0, x1, y1, bottom, upper):
        via_stack(top, x + x0, y + y0, x + x1, y + y1, bottom, upper)

    def cuts(layer, x0, y0, x1, y1, size, space):
        fill_cuts(top, layer, x + x0, y + y0, x + x1, y + y1, size, space)

    def place(cell, dx, dy, rotation=0):
        top.add(gdstk.Reference(cell, (x + dx, y + dy), rotation=rotation))

    def contact(cx, cy):
        box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)

    def via1(cx, y0, y1):
        cuts(VIAS[0], cx - 0.095, y0 + 0.05, cx + 0.095, y1 - 0.05, 0.19, 0.22)

    width, height = 16.8, 51.6
    m1, m2, m3, m4, m5, tm1 = METALS[:6]

    # devices
    pair = pcell("det_pair", "nmos", w="24u", l="0.3u", ng="12")
    dummy = pcell("det_dummy", "nmos", w="2u", l="0.3u", ng="1")
    switch = pcell("det_switch", "nmos", w="4u", l="0.13u", ng="2")
    mirror = pcell("det_mirror", "pmos", w="16u", l="0.5u", ng="8")
    well_tap = pcell("det_ntap", "ntap1", w="1u", l="7.34u")
    rbias = pcell("det_rbias", "rppd", w="0.5u", l="48u", b="0")
    rload = pcell("det_rload", "rppd", w="1u", l="10u", b="0")
    rpin = pcell("det_rpin", "rppd", w="1u", l="3.8u", b="0")
    ccouple = pcell("det_ccouple", "cmim", w="12u", l="10u")
    cbias = pcell("det_cbias", "cmim", w="10u", l="10u")
    csense = pcell("det_csense", "cmim", w="14u", l="14u")

    # bias resistor along the left edge, gate end at the bottom
    place(rbias, 0.2, 1.2)

    # coupling cap, bottom plate is the drain
    place(ccouple, 3.0, 2.6)
    stack(6.0, 0.0, 12.0, 2.2, 4, 5)
    stack(0.1, 10.9, 1.6, 12.6, 2, 6)
    box(tm1, 0.1, 10.9, 3.6, 12.6)

    # gate: cap island to bias resistor and square-law fingers
    box(m1, 0.22, 0.77, 0.68, 1.07)
    cuts(VIAS[0], 0.22, 0.77, 0.68, 1.07, 0.19, 0.22)
    box(m2, 0.2, 0.72, 1.4, 1.12)
    box(m2, 1.1, 0.72, 1.3, 13.98)

    # square-law pair: D R R D D R R D D R R D, one diffusion
    px, py = 3.9, 14.2
    place(pair, px, py)
    place(dummy, px - 1.19, py)
    place(dummy, px + 8.67, py)
    columns = [px + 0.15 + 0.68 * k for k in range(13)]
    fingers = [px + 0.34 + 0.68 * k for k in range(12)]
    for cx in columns + [px - 1.04, px - 0.36, px + 8.82, px + 9.5]:
        box(m1, cx - 0.13, py, cx + 0.13, py + 2.0)

    # detector gates joined below, replica gates above
    for first, last in [(0, 0), (3, 4), (7, 8), (11, 11)]:
        box(GATPOLY, fingers[first], py - 0.55, fingers[last] + 0.3, py - 0.15)
        for k in range(first, last + 1):
            contact(fingers[k] + 0.15, py - 0.37)
    box(m1, fingers[0], py - 0.52, fingers[11] + 0.3, py - 0.22)
    for first in (1, 5, 9):
        box(GATPOLY, fingers[first], py + 2.15, fingers[first + 1] + 0.3, py + 2.55)
        contact(fingers[first] + 0.15, py + 2.37)
        contact(fingers[first + 1] + 0.15, py + 2.37)
    box(m1, fingers[1], py + 2.22, fingers[10] + 0.3, py + 2.52)
    for k in (2, 6, 10):
        box(m1, columns[k] - 0.13, py + 2.0, columns[k] + 0.13, py + 2.52)

    # dummies: gate, source and drain on vss
    for dx in (px - 1.19, px + 8.67):
        box(GATPOLY, dx + 0.34, py - 0.55, dx + 0.64, py - 0.18)
        contact(dx + 0.49, py - 0.37)
        box(m1, dx + 0.02, py - 0.52, dx + 0.96, py)

    # substrate ties at both ends of the row
    ptap(top, x + px - 2.09, y + py, x + px - 1.59, y + py + 2.0)
    ptap(top, x + px + 10.05, y + py, x + px + 10.55, y + py + 2.0)

    # drain straps: vss low, sense high
    box(m2, px - 2.09, py + 0.15, px + 10.55, py + 0.85)
    for cx in columns[1::2] + [px - 1.04, px - 0.36, px + 8.82, px + 9.5, px - 1.84, px + 10.3]:
        via1(cx, py + 0.15, py + 0.85)
    box(m2, px + 0.02, py + 1.15, px + 12.25, py + 1.85)
    for cx in columns[0::4]:
        via1(cx, py + 1.15, py + 1.85)

    # gate exit to the left
    stack(fingers[0], py - 0.52, fingers[0] + 0.4, py - 0.22, 1, 2)
    box(m2, 1.0, py - 0.52, fingers[0] + 0.4, py - 0.22)

    # det_bias exit to the left, up the edge to the resistor's far end
    stack(fingers[1], py + 2.22, fingers[1] + 0.4, py + 2.52, 1, 3)
    box(m2, fingers[1] - 0.12, py + 2.22, fingers[1] + 0.4, py + 2.52)
    box(m3, 1.0, py + 2.22, fingers[1] + 0.4, py + 2.52)
    box(m3, 1.0, py + 2.22, 1.4, 49.73)

    # vss up to the sense cap's bottom plate
    box(m1, px - 2.09, py + 2.0, px - 1.59, 18.1)
    stack(1.7, 17.3, 2.5, 18.1, 1, 5)

    # test switch: sense at both ends, mirror in the middle
    tx = px + 10.95
    place(switch, tx, py)
    for cx in (tx + 0.15, tx + 0.66, tx + 1.17):
        box(m1, cx - 0.13, py, cx + 0.13, py + 2.0)
    via1(tx + 0.15, py + 1.15, py + 1.85)
    via1(tx + 1.17, py + 1.15, py + 1.85)
    box(GATPOLY, tx + 0.34, py - 0.55, tx + 0.98, py - 0.15)
    contact(tx + 0.66, py - 0.37)
    box(m1, tx + 0.45, py - 0.55, tx + 0.85, py - 0.25)
    cuts(VIAS[0], tx + 0.555, py - 0.495, tx + 0.745, py - 0.305, 0.19, 0.22)
    stack(tx + 0.45, py - 0.65, tx + 0.85, py - 0.25, 2, 4)
    stack(14.8, 13.0, width, 15.0, 4, 4)
    box(m1, tx + 0.53, py + 2.0, tx + 0.79, py + 2.7)
    stack(tx + 0.46, py + 2.3, tx + 0.86, py + 2.7, 1, 3)
    box(m3, tx + 0.46, py + 2.3, 16.6, py + 2.7)
    box(m3, 16.2, py + 2.3, 16.6, 35.08)

    # sense cap, top plate dropped to the sense strap
    place(csense, 2.2, 17.8)
    stack(14.1, 15.35, 15.7, 16.05, 2, 5)
    stack(14.1, 15.0, 15.7, 16.5, 5, 6)
    box(tm1, 14.0, 14.9, 15.8, 18.6)
    stack(14.8, 20.0, width, 22.0, 4, 5)

    # load resistor, load end at the left
    place(rload, 12.4, 33.0, rotation=math.pi / 2)
    stack(1.97, 33.02, 2.27, 33.98, 1, 2)
    box(m2, 1.97, 33.02, 2.37, 36.7)
    stack(12.53, 33.02, 12.83, 33.98, 1, 2)
    box(m2, 12.5, 31.6, 12.9, 33.98)
    stack(12.3, 31.6, 13.1, 32.4, 2, 5)

    # pmos mirror: dummy, out1 x2, diode x2, out2 x2, dummy
    qx, qy = 2.0, 35.3
    place(mirror, qx, qy)
    place(well_tap, qx + 7.34, qy + 2.7, rotation=math.pi / 2)
    box(NWELL, qx - 0.31, qy - 0.31, qx + 7.65, qy + 3.94)
    pcolumns = [qx + 0.15 + 0.88 * k for k in range(9)]
    pfingers = [qx + 0.34 + 0.88 * k for k in range(8)]
    for cx in pcolumns:
        box(m1, cx - 0.13, qy, cx + 0.13, qy + 2.0)
    for k in (0, 1, 3, 5, 7, 8):
        box(m1, pcolumns[k] - 0.13, qy + 2.0, pcolumns[k] + 0.13, qy + 2.9)
    for k in (0, 7):
        box(GATPOLY, pfingers[k], qy + 2.15, pfingers[k] + 0.5, qy + 2.55)
        contact(pfingers[k] + 0.25, qy + 2.37)
        box(m1, pcolumns[k] - 0.13, qy + 2.2, pcolumns[k + 1] + 0.13, qy + 2.9)
    box(GATPOLY, pfingers[1], qy - 0.55, pfingers[6] + 0.5, qy - 0.15)
    for k in range(1, 7):
        contact(pfingers[k] + 0.25, qy - 0.37)
    box(m1, pfingers[1], qy - 0.52, pfingers[6] + 0.5, qy - 0.22)
    box(m1, pcolumns[4] - 0.13, qy - 0.22, pcolumns[4] + 0.13, qy)
    stack(pfingers[6] - 0.02, qy - 0.52, pfingers[6] + 0.5, qy - 0.22, 1, 3)
    box(m3, pfingers[6] - 0.02, qy - 0.52, 16.6, qy - 0.22)

    # load strap over the mirror outputs, on to the pin resistor
    box(m2, 1.97, qy + 0.6, 10.67, qy + 1.4)
    for k in (2, 6):
        via1(pcolumns[k], qy + 0.6, qy + 1.4)

    # pin filter resistor, det_out end at the right edge
    place(rpin, 14.6, 35.5, rotation=math.pi / 2)
    stack(10.37, 35.52, 10.67, 36.48, 1, 2)
    stack(14.73, 35.52, 15.03, 36.48, 1, 4)
    stack(14.73, 35.0, width, 37.0, 4, 4)

    # vdd from the well tap to the right edge
    stack(8.6, 38.1, 9.1, 38.9, 1, 4)
    box(m4, 8.6, 38.1, width, 38.9)
    stack(14.8, 37.6, width, 39.6, 4, 4)

    # bias cap, its plate joined to the sense cap's by the right edge
    place(cbias, 6.2, 41.0)
    box(m5, 15.8, 32.0, width, 40.8)
    box(tm1, 1.2, 47.0, 6.8, 48.8)
    stack(1.2, 47.0, 3.0, 48.8, 3, 6)
    box(m4, 1.2, 47.6, width, 48.2)
    stack(14.8, 46.8, width, 48.8, 4, 4)

    # resistor's det_bias end
    box(m1, 0.22, 49.33, 0.68, 49.63)
    cuts(VIAS[0], 0.22, 49.33, 0.68, 49.63, 0.19, 0.22)
    box(m2, 0.2, 49.23, 1.4, 49.73)
    cuts(VIAS[1], 1.0, 49.23, 1.4, 49.73, 0.19, 0.22)
    box(m3, 1.0, 48.6, 1.4, 49.73)

    print("lna_detector: %.1f x %.1f um, det_bias edge run %.1f ohm, gate run %.2f ohm" % (
        width, height,
        bus_resistance(3, 49.73 - py, 0.4) + bus_resistance(4, width - 1.2, 0.6),
        bus_resistance(2, 13.98 - 0.72, 0.2)))

    def edge(x0, y0, x1, y1):
        return (x + x0, y + y0, x + x1, y + y1)

    return {
        "drain": (4, edge(6.0, 0.0, 12.0, 2.0)),
        "det_bias": (4, edge(14.8, 46.8, width, 48.8)),
        "test_en": (4, edge(14.8, 13.0, width, 15.0)),
        "det_out": (4, edge(14.8, 35.0, width, 37.0)),
        "vdd": (4, edge(14.8, 37.6, width, 39.6)),
        "vss": (4, edge(14.8, 20.0, width, 22.0)),
    }


def plot(top, png_path):
    """A small picture of the drawn layers for the documents."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = {NWELL: "#e0e0b0", ACTIV: "#40a040", GATPOLY: "#d04040", METALS[0]: "#4060c0",
               METALS[1]: "#8040c0", METALS[2]: "#c040a0", METALS[3]: "#c08040",
               METALS[4]: "#40a0a0", METALS[5]: "#d0a020"}
    figure, axes = plt.subplots(figsize=(8, 8 * max(0.3, height_ratio(top))), dpi=100)
    for layer, colour in colours.items():
        shapes = [polygon.points for polygon in top.get_polygons(layer=layer[0], datatype=layer[1])]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(top.name)
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def height_ratio(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (y1 - y0) / (x1 - x0)


def wire(top, level, x0, y0, x1, y1):
    rect(top, METALS[level - 1], min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def main(gds_path, png_path):
    library = gdstk.Library("lna_core", unit=1e-6, precision=1e-9)
    pcell = PcellMaker(library)
    top = library.new_cell("lna_core")

    # blocks
    stage = draw_stage(top, pcell, 0.0, 0.0)
    detector_x, detector_y = stage["drain"][1][0] - 6.0, stage["drain"][1][3] + 6.0
    detector = draw_detector(top, pcell, detector_x, detector_y)

    # drain: stage to detector, and a strap out to the left for the tank
    sx0, sy0, sx1, sy1 = stage["drain"][1]
    dx0, dy0, dx1, dy1 = detector["drain"][1]
    via_stack(top, sx0, sy1, sx1, dy0, 4, 5)
    via_stack(top, sx0 - 20.0, sy1 + 1.0, sx0, sy1 + 5.0, 4, 5)
    label(top, 5, sx0 - 19.0, sy1 + 3.0, "drain")

    # ports of the core on the blocks' own landings
    for net in ("in", "src"):
        level, (x0, y0, x1, y1) = stage[net]
        label(top, level, (x0 + x1) / 2, (y0 + y1) / 2, net)
    for net in ("test_en", "det_out"):
        level, (x0, y0, x1, y1) = detector[net]
        label(top, level, (x0 + x1) / 2, (y0 + y1) / 2, net)

    os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
    library.write_gds(gds_path)
    plot(top, png_path)


if __name__ == "__main__":
    main(*sys.argv[1:3])

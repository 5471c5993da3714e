"""Draw lna_core: kit PCells placed by hand, wired by hand-placed rectangles and vias.

Run with the project's venv: python layout/lna_core.py build/gds/lna_core.gds doc/lna_core.png
"""
import math
import os
import sys

import gdstk

import network
from gate import gate_resistance
from kit import (CONT, GATPOLY, METALS, NWELL, PSD, VIA_RULES, VIAS,
                 PcellMaker, at_edge, drawn_extent, fill_cuts, label, plot, ptap, rect, rppd_length, rppd_ohm,
                 via_cuts, via_stack, wire)
from rapello import blocks, model

# the reference: xref1 to xref20 at 1:5 of m1, and its two degeneration rppd (w and l in um)
REFERENCE_FINGERS = 20
REFERENCE_RATIO = 5

# the spiral model's series loss, set at 3 GHz from its q
SPIRAL_Q = 4.5
REFERENCE_CURRENT = 1e-3
REFERENCE_DEGEN = (20.0, 1.73)

# m2a, m2b and m2c (a, b, c) in units of two fingers on two rows of 44 fingers, 5.6 um apart: the
# lower row's units from the left, the upper row its image with b and c exchanged
CASCODE_FINGERS = 44
CASCODE_GAP = 5.6
CASCODE_UNITS = "bcbcabcbcbacbcbcbacbcb"

# m2c's current into vdd in low gain, at the fast corner
DUMP_CURRENT = 4e-3

# sheet resistance of each metal in ohm a square, high end of the kit's values
SHEET_OHM = network.KIT["high"][0]


def bus_resistance(level, length, width):
    return SHEET_OHM[level - 1] * length / width


def draw_stage(top, pcell, x, y):
    """draws the block into gdstk cell `top` with its lower-left corner at (x, y)"""
    row_cell = pcell("nmos", w="250u", l="0.13u", ng="50")
    cascode_row_cell = pcell("nmos", w=f"{5 * CASCODE_FINGERS:g}u", l="0.13u", ng=str(CASCODE_FINGERS))
    group_cell = pcell("nmos", w="35u", l="0.13u", ng="7")
    cap_cell = pcell("cmim", w="41u", l="41u")
    degen_cell = pcell("rppd", w=f"{REFERENCE_DEGEN[0]:g}u", l=f"{REFERENCE_DEGEN[1]:g}u", b="0")
    metal = [None] + METALS
    via = [None] + VIAS

    # capacitors: dc block below, bypasses in two rows above it. cas_gate's two sit at the right
    # of both rows, and cas_gain and cas_dump leave in lanes below and above the rows, so that
    # no topmetal1 of theirs crosses cas_gate's
    pitch = 43.0
    cap_x = x + 6.6
    caps_right = cap_x + 3 * pitch + 41.0
    cap_rows = [y + 0.6, y + 47.6, y + 90.6]
    cap_nets = [["gate"] * 4, ["cas_gain"] * 3 + ["cas_gate"], ["cas_dump"] * 3 + ["cas_gate"]]
    for cap_y, nets in zip(cap_rows, cap_nets):
        for column in range(4):
            top.add(gdstk.Reference(cap_cell, (cap_x + pitch * column, cap_y)))
        for column in range(3):
            left = cap_x + pitch * column
            rect(top, metal[5], left + 41.0, cap_y - 0.6, left + 43.0, cap_y + 41.6)
            if nets[column] == nets[column + 1]:
                rect(top, metal[6], left + 40.0, cap_y + 15.0, left + 44.0, cap_y + 26.0)

    # bypass bottom plates on vss across the gap of their rows, cas_gate's plates joined across it
    for column in range(4):
        left = cap_x + pitch * column
        rect(top, metal[5], left + 8.0, cap_rows[1] + 41.0, left + 33.0, cap_rows[2])
    rect(top, metal[6], cap_x + 3 * pitch + 8.0, cap_rows[1] + 40.0, cap_x + 3 * pitch + 33.0, cap_rows[2] + 1.0)

    # bypass lanes: cas_gain below its row, cas_dump above its row
    gain_lane = (cap_rows[1] - 4.6, cap_rows[1] - 2.6)
    dump_lane = (cap_rows[2] + 42.4, cap_rows[2] + 44.4)
    lane_x = cap_x + 2 * pitch + 18.0
    rect(top, metal[6], lane_x, gain_lane[0], lane_x + 4.0, cap_rows[1] + 1.0)
    rect(top, metal[6], lane_x, cap_rows[2] + 40.0, lane_x + 4.0, dump_lane[1])

    # in landing, tied to the dc block top plates
    via_stack(top, x, y + 18.0, x + 5.0, y + 23.0, 3, 6)
    rect(top, metal[6], x, y + 18.0, x + 8.0, y + 23.0)

    # device column: the reference groups sit at both ends of every row, inside one ring
    cx = caps_right + 1.4
    rx = cx + 14.67
    row_length = 25.8
    middle = rx + row_length / 2
    top_edge = y + 85.2
    m1_bottom, m1_top, m2_bottom = y + 33.0, y + 39.2, y + 50.1
    group_length = 3.87
    gl = rx - 0.3 - group_length
    m2_upper = m2_bottom + 5.0 + CASCODE_GAP
    ring = (y + 25.0, m2_upper + 8.6)

    def mirrored(x0, x1):
        return 2 * middle - x1, 2 * middle - x0

    def twin(layer, x0, y0, x1, y1):
        """a shape left of m1 and its mirror image on the right"""
        for left, right_edge in ((x0, x1), mirrored(x0, x1)):
            rect(top, layer, left, y0, right_edge, y1)

    def twin_cuts(layer, x0, y0, x1, y1, size=0.19, space=0.29):
        for left, right_edge in ((x0, x1), mirrored(x0, x1)):
            fill_cuts(top, layer, left, y0, right_edge, y1, size, space)

    def twin_stack(x0, y0, x1, y1, bottom, upper):
        for left, right_edge in ((x0, x1), mirrored(x0, x1)):
            via_stack(top, left, y0, right_edge, y1, bottom, upper)

    # each node leaves its fingers on its own side of the row, so no stripe of one node lies
    # beside or over metal of the other. the m1 rows meet the cascode node in the gap between
    # them. m2's two rows take the cascode node on their outer sides and drain and vdd in the
    # gap between them.
    # each row: (active bottom, gate band below or above, net of even columns, net of odd columns)
    rows = [
        (m1_bottom, -1, "src", "cascode"),
        (m1_top, 1, "src", "cascode"),
    ]
    columns = [rx + 0.15 + 0.51 * k for k in range(51)]

    # m2's drain columns keep metal1 and contacts on their 2.1 um next to the gap only. a full
    # column beside each cascode column gave 26 fF of drain to cascode coupling within the device,
    # enough to take k below 1.5, while the shorter contact row costs well under an ohm of drain
    # resistance.
    drain_contact_from = 2.9
    cascode_cell = cascode_row_cell.copy(cascode_row_cell.name + "_drain_short")
    drain_columns = [(0.07 + 0.51 * k, 0.23 + 0.51 * k) for k in range(1, CASCODE_FINGERS + 1, 2)]

    def on_drain_column(polygon):
        (left, _), (right_edge, _) = polygon.bounding_box()
        return any(abs(left - low) < 1e-3 and abs(right_edge - high) < 1e-3 for low, high in drain_columns)

    trimmed = [polygon for polygon in cascode_cell.polygons
               if (polygon.layer, polygon.datatype) in ((8, 0), (8, 2)) and on_drain_column(polygon)]
    trimmed += [polygon for polygon in cascode_cell.polygons
                if (polygon.layer, polygon.datatype) == CONT and on_drain_column(polygon)
                and polygon.bounding_box()[0][1] < drain_contact_from]
    cascode_cell.remove(*trimmed)
    for low, high in drain_columns:
        rect(cascode_cell, metal[1], low, drain_contact_from - 0.05, high, 5.0)
    pcell.library.add(cascode_cell)
    stripe_width = 2.5
    source_stripes = [(m1_bottom, m1_bottom + stripe_width), (m1_top + 5.0 - stripe_width, m1_top + 5.0)]
    bands = []
    gate_contacts = {}
    for bottom, side, even_net, odd_net in rows:
        top.add(gdstk.Reference(row_cell, (rx, bottom)))

        # gate bar, its metal1 band, and the upper levels kept 1.1 um off the source stripe
        if side < 0:
            bar, band = (bottom - 0.62, bottom - 0.18), (bottom - 2.7, bottom - 0.3)
            upper = (band[0], bottom - 1.1)
        else:
            bar, band = (bottom + 5.18, bottom + 5.62), (bottom + 5.3, bottom + 7.7)
            upper = (bottom + 6.1, band[1])
        rect(top, GATPOLY, rx + 0.255, bar[0], rx + 25.545, bar[1])
        for k in range(50):
            centre = rx + 0.405 + 0.51 * k
            rect(top, CONT, centre - 0.08, bar[0] + 0.14, centre + 0.08, bar[0] + 0.3)
            gate_contacts[bottom] = gate_contacts.get(bottom, 0) + 1
        rect(top, metal[1], rx + 0.2, band[0], rx + 25.6, band[1])
        fill_cuts(top, via[1], rx + 0.25, upper[0] + 0.05, rx + 25.55, upper[1] - 0.05, 0.19, 0.29)
        fill_cuts(top, via[2], rx + 0.25, upper[0] + 0.05, rx + 25.55, upper[1] - 0.05, 0.19, 0.29)
        bands.append((band, upper))

    # reference groups: seven fingers, the outer two dummies, live gates on m1's side; the
    # cascode groups beside m2's lower row take stack above the row, clear of m2's gate lines below it
    for bottom in (m1_bottom, m1_top, m2_bottom):
        for group_x in (gl, 2 * middle - gl - group_length):
            top.add(gdstk.Reference(group_cell, (group_x, bottom)))
        if bottom == m2_bottom:
            bar = (bottom + 5.18, bottom + 5.62)
            contacted, band_x = range(2, 5), (gl + 1.275, gl + 2.595)
        else:
            bar = (bottom - 0.62, bottom - 0.18) if bottom == m1_bottom else (bottom + 5.18, bottom + 5.62)
            contacted, band_x = range(1, 6), (gl + 0.765, gl + 3.105)
        twin(GATPOLY, gl + 0.765, bar[0], gl + 3.105, bar[1])
        for k in contacted:
            centre = gl + 0.405 + 0.51 * k
            twin(CONT, centre - 0.08, bar[0] + 0.14, centre + 0.08, bar[0] + 0.3)
        twin(metal[1], band_x[0], bar[0] + 0.07, band_x[1], bar[1] - 0.07)

    # dummy fingers of the groups: gate and outer column on the neighbouring column's net,
    # one pad for both m1 rows in the gap between them
    for offset in (0.0, 3.06):
        twin(GATPOLY, gl + offset + 0.255, m1_bottom + 5.18, gl + offset + 0.555, m1_top - 0.18)
        twin(CONT, gl + offset + 0.325, m1_bottom + 5.52, gl + offset + 0.485, m1_bottom + 5.68)
        twin(metal[1], gl + offset + 0.07, m1_bottom + 4.9, gl + offset + 0.74, m1_top + 0.1)
        twin(GATPOLY, gl + offset + 0.255, m2_bottom + 5.18, gl + offset + 0.555, m2_bottom + 5.62)
        twin(CONT, gl + offset + 0.325, m2_bottom + 5.32, gl + offset + 0.485, m2_bottom + 5.48)
        twin(metal[1], gl + offset + 0.07, m2_bottom + 4.9, gl + offset + 0.74, m2_bottom + 5.62)
    group_columns = [gl + 0.15 + 0.51 * k for k in range(8)]

    # source fingers: widened under the stripe for five via1 each
    for index, (low, high) in enumerate(source_stripes):
        for centre in columns[0::2]:
            rect(top, metal[1], centre - 0.105, low, centre + 0.105, high)
            fill_cuts(top, via[1], centre - 0.095, low + 0.05, centre + 0.095, high - 0.05, 0.19, 0.29)
        for centre in group_columns[1:6:2]:
            twin(metal[1], centre - 0.105, low, centre + 0.105, high)
            twin_cuts(via[1], centre - 0.095, low + 0.05, centre + 0.095, high - 0.05)

    # cascode fingers of m1 and drains of the reference: the odd columns run on through the gap
    plate = (m1_bottom + 5.1, m1_top - 0.1)
    for centre in columns[1::2]:
        rect(top, metal[1], centre - 0.08, m1_bottom + 5.0, centre + 0.08, m1_top)
        rect(top, metal[1], centre - 0.105, plate[0] + 0.305, centre + 0.105, plate[1] - 0.305)
        fill_cuts(top, via[1], centre - 0.095, plate[0] + 0.355, centre + 0.095, plate[1] - 0.355, 0.19, 0.29)
    for centre in group_columns[2:7:2]:
        twin(metal[1], centre - 0.08, m1_bottom + 5.0, centre + 0.08, m1_top)
        twin(metal[1], centre - 0.105, plate[0] + 0.305, centre + 0.105, plate[1] - 0.305)
        twin_cuts(via[1], centre - 0.095, plate[0] + 0.355, centre + 0.095, plate[1] - 0.355)

    # sources of the reference cascode: one via1 at the foot
    for centre in group_columns[1:6:2]:
        twin(metal[1], centre - 0.105, m2_bottom, centre + 0.105, m2_bottom + 0.3)
        twin_cuts(via[1], centre - 0.095, m2_bottom + 0.05, centre + 0.095, m2_bottom + 0.24)

    # m2a, m2b and m2c in units of two fingers around one drain column, on two rows that are each
    # other's image through the middle of the pair with m2b and m2c exchanged
    m2_length = 0.51 * CASCODE_FINGERS + 0.3
    rx2 = middle - m2_length / 2
    lower_units = CASCODE_UNITS
    upper_units = "".join({"a": "a", "b": "c", "c": "b"}[unit] for unit in reversed(lower_units))
    # each m2 row: (units, active bottom, gate edge, outward sign, drain edge, its outward sign)
    m2_rows = [
        (lower_units, m2_bottom, m2_bottom, -1, m2_bottom + 5.0, 1),
        (upper_units, m2_upper, m2_upper + 5.0, 1, m2_upper, -1),
    ]
    top.add(gdstk.Reference(cascode_cell, (rx2, m2_bottom)))
    top.add(gdstk.Reference(cascode_cell, (rx2, m2_upper + 5.0), x_reflection=True))

    def span(edge, sign, near, far):
        return min(edge + sign * near, edge + sign * far), max(edge + sign * near, edge + sign * far)

    # gate lines outside each row, nearest first, as offsets from the gate edge
    gate_nets = {"a": "cas_gate", "b": "cas_gain", "c": "cas_dump"}
    gate_lines = {"cas_gate": (0.3, 0.8), "cas_gain": (1.05, 1.55), "cas_dump": (1.8, 2.3)}
    collector_span = (-0.32, 1.6)
    vdd_span, drain_span = (0.25, 1.25), (CASCODE_GAP / 2 - 0.65, CASCODE_GAP / 2 + 0.65)
    m2_fingers = {"a": [], "b": [], "c": []}
    m2_contacts = {"a": 0, "b": 0, "c": 0}
    dump_columns = []
    for row, (units, bottom, edge, sign, drain_edge, drain_sign) in enumerate(m2_rows):
        for index, unit in enumerate(units):
            x0 = rx2 + 1.02 * index
            first, second, drain_x = x0 + 0.405, x0 + 0.915, x0 + 0.66
            m2_fingers[unit] += [(first, bottom + 2.5), (second, bottom + 2.5)]

            # gate: a bar over both fingers, down a metal1 stem to the unit's own line
            low, high = span(edge, sign, 0.18, 0.62)
            rect(top, GATPOLY, x0 + 0.255, low, x0 + 1.065, high)
            for centre in (first, second):
                low, high = span(edge, sign, 0.32, 0.48)
                rect(top, CONT, centre - 0.08, low, centre + 0.08, high)
                m2_contacts[unit] += 1
            low, high = span(edge, sign, 0.25, 0.55)
            rect(top, metal[1], x0 + 0.275, low, x0 + 1.045, high)
            line = gate_lines[gate_nets[unit]]
            centre = (line[0] + line[1]) / 2
            low, high = span(edge, sign, 0.25, centre + 0.145)
            rect(top, metal[1], drain_x - 0.15, low, drain_x + 0.15, high)
            low, high = span(edge, sign, centre - 0.095, centre + 0.095)
            rect(top, via[1], drain_x - 0.095, low, drain_x + 0.095, high)

            # drain column out into the gap: up to the vdd stripe on metal4 in two cuts a level,
            # or under it to the drain stripe on metal2
            if unit == "c":
                dump_columns.append((drain_x, row))
                centre = (vdd_span[0] + vdd_span[1]) / 2
                low, high = span(drain_edge, drain_sign, 0.0, centre + 0.385)
                rect(top, metal[1], drain_x - 0.105, low, drain_x + 0.105, high)
                low, high = span(drain_edge, drain_sign, centre - 0.385, centre + 0.385)
                for level in (2, 3):
                    rect(top, metal[level], drain_x - 0.145, low, drain_x + 0.145, high)
                for level in (1, 2, 3):
                    for offset in (-0.24, 0.24):
                        low, high = span(drain_edge, drain_sign, centre + offset - 0.095, centre + offset + 0.095)
                        rect(top, via[level], drain_x - 0.095, low, drain_x + 0.095, high)
            else:
                centre = CASCODE_GAP / 2
                low, high = span(drain_edge, drain_sign, 0.0, centre + 0.145)
                rect(top, metal[1], drain_x - 0.105, low, drain_x + 0.105, high)
                low, high = span(drain_edge, drain_sign, centre - 0.095, centre + 0.095)
                rect(top, via[1], drain_x - 0.095, low, drain_x + 0.095, high)

        # sources: one via1 at the foot onto a metal2 strip, the collector above it on metal3 and metal4
        for index in range(len(units) + 1):
            centre = rx2 + 0.15 + 1.02 * index
            low, high = span(edge, sign, -0.3, 0.0)
            rect(top, metal[1], centre - 0.105, low, centre + 0.105, high)
            low, high = span(edge, sign, -0.24, -0.05)
            rect(top, via[1], centre - 0.095, low, centre + 0.095, high)
        low, high = span(edge, sign, -0.32, 0.05)
        rect(top, metal[2], rx2 + 0.045, low, rx2 + m2_length - 0.045, high)
        fill_cuts(top, via[2], rx2 + 0.1, low + 0.05, rx2 + m2_length - 0.1, high - 0.05, 0.19, 0.29)
        low, high = span(edge, sign, *collector_span)
        for level in (3, 4):
            rect(top, metal[level], rx2 + 0.045, low, rx2 + m2_length - 0.045, high)
        fill_cuts(top, via[3], rx2 + 0.1, low + 0.05, rx2 + m2_length - 0.1, high - 0.05, 0.19, 0.29)

    # drain stripe in the middle of the gap on metal2 and metal3, vdd stripes beside both rows on
    # metal4 and metal5, joined by a post past the right end of the rows; no level holds both
    # nets side by side, which had put 27 fF between drain and vdd
    t1 = m2_bottom + 5.0
    drain_stripe = (t1 + drain_span[0], t1 + drain_span[1])
    vdd_stripes = [(t1 + vdd_span[0], t1 + vdd_span[1]), (m2_upper - vdd_span[1], m2_upper - vdd_span[0])]
    post = (rx2 + m2_length + 0.3, rx2 + m2_length + 1.6)
    for level in (2, 3):
        rect(top, metal[level], rx2 + 0.3, drain_stripe[0], rx2 + m2_length - 0.45, drain_stripe[1])
    fill_cuts(top, via[2], rx2 + 0.35, drain_stripe[0] + 0.05, rx2 + m2_length - 0.5,
              drain_stripe[1] - 0.05, 0.19, 0.29)
    for low, high in vdd_stripes:
        for level in (4, 5):
            rect(top, metal[level], rx2 + 0.3, low, post[1], high)
        fill_cuts(top, via[4], rx2 + 0.35, low + 0.05, post[0] - 0.05, high - 0.05, 0.19, 0.29)
    via_stack(top, post[0], vdd_stripes[0][0], post[1], vdd_stripes[1][1], 4, 5)

    cascode_drain = (m2_bottom + 2.3, m2_bottom + 4.5)
    for centre in group_columns[2:7:2]:
        twin(metal[1], centre - 0.105, cascode_drain[0], centre + 0.105, cascode_drain[1])
        twin_cuts(via[1], centre - 0.095, cascode_drain[0] + 0.05, centre + 0.095, cascode_drain[1] - 0.05)

    # substrate ring
    ring_left, ring_right = cx + 3.6, 2 * middle - cx - 3.6
    right = ring_right + 3.38
    ptap(top, ring_left, ring[0], ring_left + 1.0, ring[1])
    ptap(top, ring_right - 1.0, ring[0], ring_right, ring[1])
    for low in (ring[0], ring[1] - 1.0):
        ptap(top, ring_left + 1.4, low, ring_right - 1.4, low + 1.0)
        rect(top, metal[1], ring_left, low, ring_right, low + 1.0)

    # source: both stripes on metal2 to metal5, out at the bottom on topmetal1 from the middle.
    # topmetal1 stops 1.5 um short of the row ends and 1.65 um short of the cascode straps, the
    # kit's 1.64 um space (TM1.b) from the groups' own topmetal1 and the straps
    for low, high in source_stripes:
        for level in (2, 3, 4, 5):
            rect(top, metal[level], rx, low, rx + row_length, high)
        for level in (2, 3, 4):
            fill_cuts(top, via[level], rx + 0.05, low + 0.05, rx + row_length - 0.05, high - 0.05,
                      *VIA_RULES[level - 1][:2])
    port = (rx + 1.5, y, rx + row_length - 1.5, y + 6.0)
    topvia = [(rx + 1.92, rx + row_length - 1.92), (middle - 4.43, middle + 4.43)]
    topmetal = [(rx + 1.5, y, rx + row_length - 1.5, source_stripes[0][1]),
                (middle - 4.0, y, middle + 4.0, source_stripes[1][1]),
                (middle - 4.85, source_stripes[1][0], middle + 4.85, source_stripes[1][1])]
    for (low, high), (left, right_edge) in zip(source_stripes, topvia):
        fill_cuts(top, via[5], left, low + 0.42, right_edge, high - 0.42, 0.42, 0.42)
    for box in topmetal:
        rect(top, metal[6], *box)
    via_stack(top, *port, 3, 6)

    # reference sources: the groups' own stripes, with m1's cover up to topmetal1, out on
    # metal2 to the inner end of the degeneration resistor
    for low, high in source_stripes:
        for level in (2, 3, 4, 5, 6):
            twin(metal[level], gl, low, gl + group_length, high)
        for level in (2, 3, 4):
            twin_cuts(via[level], gl + 0.05, low + 0.05, gl + group_length - 0.05, high - 0.05,
                      *VIA_RULES[level - 1][:2])
        twin_cuts(via[5], gl + 0.42, low + 0.42, gl + group_length - 0.42, high - 0.42, 0.42, 0.42)
        twin(metal[2], gl - 3.55, low, gl, high)

    # degeneration resistors, one a side, inside the ring
    degen_x, degen_y = gl - 3.58, y + 27.0
    degen_length = REFERENCE_DEGEN[0]
    top.add(gdstk.Reference(degen_cell, (degen_x, degen_y), rotation=math.pi / 2))
    top.add(gdstk.Reference(degen_cell, (2 * middle - degen_x, degen_y), rotation=math.pi / 2,
                            x_reflection=True))
    head = (degen_y + 0.02, degen_y + degen_length - 0.02)
    twin(metal[2], gl - 3.55, head[0], gl - 3.05, head[1])
    twin_cuts(via[1], gl - 3.395, head[0] + 0.05, gl - 3.205, head[1] - 0.05)
    twin(metal[1], ring_left + 1.0, head[0], degen_x - 1.63, head[1])
    twin(PSD, ring_left + 0.9, degen_y - 0.18, degen_x - 2.0, degen_y + degen_length + 0.18)

    # the two sides' sources joined below the rows, so both resistors share one node
    source_joint = (y + 25.9 + 0.5, y + 27.0)
    twin(metal[2], gl - 3.55, source_joint[0], gl - 3.05, head[0])
    twin_stack(gl - 3.55, source_joint[0], gl - 3.05, source_joint[1], 2, 4)
    rect(top, metal[4], gl - 3.55, source_joint[0], 2 * middle - gl + 3.55, source_joint[1])

    # reference drains: gap plate and cascode collector on each side, joined by one strap and
    # below the rows from side to side
    for level in (2, 3):
        twin(metal[level], gl - 0.95, plate[0], gl + group_length - 0.05, plate[1])
    for level in (4, 5):
        twin(metal[level], gl + 0.05, plate[0], gl + group_length - 0.05, plate[1])
    for level in (2, 3, 4):
        twin_cuts(via[level], gl + 0.1, plate[0] + 0.05, gl + group_length - 0.1, plate[1] - 0.05,
                  *VIA_RULES[level - 1][:2])
    # the cascode groups' sources leave on a metal2 strip at the foot, so m2's gate lines pass under
    collector = (m2_bottom - 2.2, m2_bottom + 0.3)
    twin(metal[2], gl + 0.05, m2_bottom - 0.05, gl + group_length - 0.05, collector[1])
    twin(metal[3], gl - 0.95, collector[0], gl + group_length - 0.05, collector[1])
    twin_cuts(via[2], gl + 0.1, m2_bottom, gl + group_length - 0.1, collector[1] - 0.05)
    drain_joint = (y + 26.6, y + 27.0)
    twin(metal[3], gl - 0.95, drain_joint[0], gl - 0.45, collector[1])
    twin_cuts(via[2], gl - 0.9, drain_joint[0] + 0.05, gl - 0.5, drain_joint[1] - 0.05)
    rect(top, metal[2], gl - 0.95, drain_joint[0], 2 * middle - gl + 0.95, drain_joint[1])

    # reference gate: the lower groups drop to a metal2 line below the rows, the upper groups
    # reach it down a metal3 strap beside the groups
    gate_line = (y + 29.4, y + 29.9)
    gate_strap = (gl - 1.7, gl - 1.2)
    low = m1_bottom - 0.55
    twin(metal[1], gl + 1.785, gate_line[0], gl + 2.085, low + 0.3)
    twin_cuts(via[1], gl + 1.84, gate_line[0] + 0.05, gl + 2.03, gate_line[1] - 0.05)
    low = m1_top + 5.25
    twin(metal[1], gate_strap[0], low, gl + 0.765, low + 0.3)
    twin_stack(gate_strap[0], low + 0.3, gate_strap[1], low + 0.8, 1, 3)
    twin(metal[1], gate_strap[0], low, gate_strap[1], low + 0.8)
    twin(metal[3], gate_strap[0], gate_line[0], gate_strap[1], low + 0.8)
    twin_cuts(via[2], gate_strap[0] + 0.05, gate_line[0] + 0.05, gate_strap[1] - 0.05, gate_line[1] - 0.05)
    rect(top, metal[2], gate_strap[0], gate_line[0], 2 * middle - gate_strap[0], gate_line[1])

    # reference cascode drains: collector above the row, down a metal3 strap to a line below the rows
    top_line = (y + 27.4, y + 29.0)
    top_strap = (gl - 2.8, gl - 2.0)
    twin(metal[2], top_strap[0], cascode_drain[0], gl + group_length, cascode_drain[1])
    twin_cuts(via[2], top_strap[0] + 0.05, cascode_drain[0] + 0.05, top_strap[1] - 0.05, cascode_drain[1] - 0.05)
    twin(metal[3], top_strap[0], top_line[0], top_strap[1], cascode_drain[1])
    twin_cuts(via[2], top_strap[0] + 0.05, top_line[0] + 0.05, top_strap[1] - 0.05, top_line[1] - 0.05)
    rect(top, metal[2], top_strap[0], top_line[0], 2 * middle - top_strap[0], top_line[1])

    # reference cascode gates: up from their bands on metal3, over m2's upper gate lines and
    # the ring, to a stack line along the top
    stack_line = (ring[1] + 0.5, ring[1] + 1.0)
    band = (m2_bottom + 5.25, m2_bottom + 5.55)
    twin_cuts(via[1], gl + 1.79, band[0] + 0.055, gl + 2.08, band[1] - 0.055)
    twin_cuts(via[2], gl + 1.79, band[0] + 0.055, gl + 2.08, band[1] - 0.055)
    twin(metal[2], gl + 1.6, band[0] - 0.05, gl + 2.3, band[1] + 0.05)
    twin(metal[3], gl + 1.6, band[0] - 0.05, gl + 2.3, stack_line[1])
    twin_cuts(via[2], gl + 1.79, stack_line[0] + 0.05, gl + 2.08, stack_line[1] - 0.05)
    twin(metal[2], gl + 1.6, stack_line[0], gl + 2.3, stack_line[1])
    rect(top, metal[2], gl + 1.6, stack_line[0], right, stack_line[1])

    # both lines leave on metal4 from the right-hand straps, over the resistor and the ring
    for (low, high), strap in ((gate_line, gate_strap), (top_line, top_strap)):
        strap = mirrored(*strap)
        fill_cuts(top, via[3], strap[0] + 0.05, low + 0.05, strap[1] - 0.05, high - 0.05, 0.19, 0.29)
        rect(top, metal[4], strap[0], low, right, high)

    # cascode node: plate in the gap of the m1 rows, a collector outside each m2 row, joined on topmetal1
    for level in (2, 3, 4, 5):
        rect(top, metal[level], rx + 0.05, plate[0], rx + row_length - 0.05, plate[1])
    for level in (2, 3, 4):
        fill_cuts(top, via[level], rx + 0.1, plate[0] + 0.05, rx + row_length - 0.1, plate[1] - 0.05,
                  *VIA_RULES[level - 1][:2])
    collectors = [span(edge, sign, *collector_span) for _, _, edge, sign, _, _ in m2_rows]
    for offset in (-8.0, 8.0):
        strap = (middle + offset - 1.5, middle + offset + 1.5)
        fill_cuts(top, via[5], strap[0] + 0.42, plate[0] + 0.1, strap[1] - 0.42, plate[1] - 0.1, 0.42, 0.42)
        for low, high in collectors:
            via_stack(top, strap[0], low, strap[1], high, 4, 6)
        rect(top, metal[6], strap[0], plate[0] - 0.5, strap[1], collectors[1][1])

    # drain: up from the drain stripe on topmetal1 between the cascode straps to the top edge
    via_stack(top, middle - 3.0, drain_stripe[0], middle + 3.0, drain_stripe[1], 3, 6)
    rect(top, metal[6], middle - 3.0, drain_stripe[0], middle + 3.0, top_edge)
    via_stack(top, middle - 3.0, top_edge - 3.0, middle + 3.0, top_edge, 4, 6)

    # gate: fed from the dc block at the middle, spread on metal2 and metal3 along the rows,
    # out to the bias on the lower band's metal4
    gate_bands = [upper for band, upper in bands[:2]]
    for low, high in gate_bands:
        for level in (2, 3):
            rect(top, metal[level], rx + 0.2, low, rx + 25.6, high)
        via_stack(top, cx, low, middle + 1.5, high, 4, 5)
        fill_cuts(top, via[3], middle - 1.45, low + 0.05, middle + 1.45, high - 0.05, 0.19, 0.29)
    rect(top, metal[4], middle + 1.5, gate_bands[0][0], right, gate_bands[0][1])
    for level in (4, 5):
        rect(top, metal[level], cx, gate_bands[0][1], cx + 3.0, gate_bands[1][0])
    rect(top, metal[5], caps_right - 0.6, gate_bands[0][0], cx + 3.0, y + 42.2)

    # cascode gates: each net's lines of both rows joined by a metal3 riser left of the rows, the
    # lower row's lines out to the bias at the right
    risers = {"cas_gate": (gl - 5.6, gl - 5.0), "cas_gain": (gl - 4.7, gl - 4.1), "cas_dump": (gl - 3.8, gl - 3.2)}
    lines = {}
    for net, offsets in gate_lines.items():
        lines[net] = [span(edge, sign, *offsets) for _, _, edge, sign, _, _ in m2_rows]
        left = risers[net][0]
        (low, high), (upper_low, upper_high) = lines[net]
        rect(top, metal[2], left, low, right, high)
        rect(top, metal[2], left, upper_low, rx2 + m2_length - 0.045, upper_high)
        for line_low, line_high in lines[net]:
            fill_cuts(top, via[2], left + 0.05, line_low + 0.05, risers[net][1] - 0.05, line_high - 0.05, 0.19, 0.29)
    riser_tops = {"cas_gate": lines["cas_gate"][1][1], "cas_gain": lines["cas_gain"][1][1],
                  "cas_dump": ring[1] + 4.6}
    for net, (left, right_edge) in risers.items():
        rect(top, metal[3], left, lines[net][0][0], right_edge, riser_tops[net])

    # to the bypasses: cas_gate straight onto its lower capacitor, cas_gain down to its lane
    # below the bypass rows, cas_dump up the side of the capacitors to its lane above them
    gate_tap = (y + 52.0, y + 55.5)
    via_stack(top, cx, gate_tap[0], cx + 3.0, gate_tap[1], 3, 6)
    rect(top, metal[3], cx + 3.0, gate_tap[0], risers["cas_gate"][1], gate_tap[1])
    rect(top, metal[6], caps_right - 1.1, gate_tap[0], cx + 3.0, gate_tap[1])
    gain_tap = (lines["cas_gain"][0][0] + 0.05, lines["cas_gain"][0][0] + 1.05)
    via_stack(top, cx + 1.0, gain_tap[1] - 2.0, cx + 3.0, gain_tap[1], 4, 6)
    rect(top, metal[4], cx + 1.0, gain_tap[0], risers["cas_gain"][1], gain_tap[1])
    fill_cuts(top, via[3], risers["cas_gain"][0] + 0.05, gain_tap[0] + 0.05, risers["cas_gain"][1] - 0.05,
              gain_tap[1] - 0.05, 0.19, 0.29)
    rect(top, metal[6], lane_x, gain_lane[0], cx + 3.0, gain_lane[1])
    rect(top, metal[6], cx + 1.0, gain_lane[0], cx + 3.0, gain_tap[1])
    dump_tap = (ring[1] + 2.6, ring[1] + 4.6)
    via_stack(top, cx, dump_tap[0], cx + 2.0, dump_tap[1], 3, 6)
    rect(top, metal[3], cx + 2.0, dump_tap[0], risers["cas_dump"][1], dump_tap[1])
    rect(top, metal[6], cx, dump_tap[0], cx + 2.0, dump_lane[1])
    rect(top, metal[6], lane_x, dump_lane[0], cx + 2.0, dump_lane[1])

    # vss: ring to the bypass bottom plates
    via_stack(top, cx, ring[1] - 1.4, cx + 3.0, ring[1] + 1.6, 1, 5)
    rect(top, metal[1], cx, ring[1] - 1.0, ring_left + 1.0, ring[1])
    rect(top, metal[5], caps_right - 0.6, ring[1] - 1.4, cx + 3.0, ring[1] + 1.6)

    # vdd: m2c's drains from the post out to the right edge on metal4 and metal5, up to topmetal1 there
    vdd_exit = (vdd_stripes[0][0], vdd_stripes[1][1])
    for level in (4, 5):
        rect(top, metal[level], post[0], vdd_exit[0], right, vdd_exit[1])
    via_stack(top, right - 3.0, vdd_exit[0], right, vdd_exit[1], 4, 6)

    # reference return: the resistors' outer ends on metal2 and metal3 down to a vss bus under
    # the ring, which meets the core's vss port at the right
    vss_bus = (y + 20.5, ring[0] + 1.0)
    column = (ring_left, degen_x - 1.53)
    for level in (2, 3):
        twin(metal[level], column[0], vss_bus[0], column[1], head[1])
    twin_cuts(via[2], column[0] + 0.05, vss_bus[1] + 0.05, column[1] - 0.05, head[1] - 0.05)
    twin_cuts(via[1], degen_x - 1.875, head[0] + 0.05, degen_x - 1.685, head[1] - 0.05)
    twin_cuts(via[1], ring_left + 0.05, ring[0] + 1.05, ring_left + 0.95, head[1] - 0.05)
    for level in (2, 3, 4, 5):
        rect(top, metal[level], ring_left, vss_bus[0], right, vss_bus[1])
    for level in (2, 3, 4):
        fill_cuts(top, via[level], ring_left + 0.05, vss_bus[0] + 0.05, right - 0.05, vss_bus[1] - 0.05,
                  *VIA_RULES[level - 1][:2])
    fill_cuts(top, via[1], ring_left + 0.05, ring[0] + 0.05, right - 0.05, ring[0] + 0.95, 0.19, 0.29)
    rect(top, metal[1], ring_right - 1.0, ring[0], right, ring[0] + 1.0)

    # vss pin: the bus down to the core's lower edge on metal2 to metal5, clear of the bias trunk
    pin = (right - 14.4, y, right - 0.6, vss_bus[0])
    for level in (2, 3, 4, 5):
        rect(top, metal[level], *pin)
    for level in (2, 3, 4):
        fill_cuts(top, via[level], pin[0] + 0.05, pin[1] + 0.05, pin[2] - 0.05, pin[3] - 0.35,
                  *VIA_RULES[level - 1][:2])

    # centroids of the matched fingers, each finger at its gate's middle
    def centroid(points):
        return sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points)

    def fingers(xs, bottom):
        return [(fx, bottom + 2.5) for fx in xs]

    row_fingers = [rx + 0.405 + 0.51 * k for k in range(50)]
    group_fingers = [gl + 0.405 + 0.51 * k for k in range(1, 6)]
    group_fingers += [2 * middle - fx for fx in group_fingers]
    m1 = centroid(fingers(row_fingers, m1_bottom) + fingers(row_fingers, m1_top))
    reference = centroid(fingers(group_fingers, m1_bottom) + fingers(group_fingers, m1_top))
    m2 = centroid(m2_fingers["a"] + m2_fingers["b"])
    cascode = centroid(fingers(group_fingers, m2_bottom))
    split = {"m2" + unit: centroid(points) for unit, points in m2_fingers.items()}
    geometry = {
        "centroid_m1_reference_um": math.dist(m1, reference),
        "centroid_m2_cascode_um": math.dist(m2, cascode),
        "centroid_m2": split,
        "centroid_m2_spread_um": max(math.dist(a, b) for a in split.values() for b in split.values()),
    }

    # gate resistance from the drawn contacts: 5 um fingers of 0.13 um, each poly contacted at the
    # bar along one end of its row, m2's at its unit's bar
    contacts = {"m1": gate_contacts[m1_bottom] + gate_contacts[m1_top]}
    fingers = {"m1": 2 * len(row_fingers)}
    for unit, points in m2_fingers.items():
        contacts["m2" + unit], fingers["m2" + unit] = m2_contacts[unit], len(points)
    geometry["gate_ohm"] = {name: gate_resistance(fingers[name], 5.0, 0.13, contacts[name] // fingers[name], 1)
                            for name in fingers}

    # source bus of m1 and source route of the reference, as resistor networks at the kit's
    # high-end sheet and via values
    bus = network.source_bus(row=(rx, rx + row_length), stripes=source_stripes, first_column=columns[0],
                             topvia=topvia, topmetal=topmetal, port=port)
    route = reference_source(
        group_left=gl, group_length=group_length, stripes=source_stripes, head=head,
        column=column, vss_bus=vss_bus, port_x=right - 1.5, middle=middle,
        pin=(sum(vss_bus) / 2 - y, pin[2] - pin[0]))
    geometry.update(bus=bus, route=route)
    geometry["dump"] = {"columns": dump_columns, "stripes": vdd_stripes, "first": rx2 + 0.3,
                        "post": post, "exit": vdd_exit, "right": right}

    landings = {
        "in": (4, (x, y + 18.0, x + 5.0, y + 23.0)),
        "gate": (4, (right - 3.0, gate_bands[0][0], right, gate_bands[0][1])),
        **{net: (2, (right - 3.0, lines[net][0][0], right, lines[net][0][1])) for net in gate_lines},
        "vdd": (6, (right - 3.0, vdd_exit[0], right, vdd_exit[1])),
        "src": (4, port),
        "drain": (4, (middle - 3.0, top_edge - 3.0, middle + 3.0, top_edge)),
        "vss": (4, (right - 3.0, vss_bus[0], right, vss_bus[1])),
        "vss_pin": (4, pin),
        "ref_gate": (4, (right - 1.0, gate_line[0], right, gate_line[1])),
        "ref_top": (4, (right - 1.0, top_line[0], right, top_line[1])),
        "stack": (2, (right - 1.0, stack_line[0], right, stack_line[1])),
    }
    return {net: (level, tuple(round(v, 3) for v in box)) for net, (level, box) in landings.items()}, geometry


def reference_source(group_left, group_length, stripes, head, column, vss_bus, port_x, middle, pin,
                     corner="high"):
    """The reference's source path as drawn: finger via1, the groups' stripes and their metal2 out to
    each resistor's inner head, the head's via1 and metal1, the resistor body in slices along the
    head, the outer head up the metal2 and metal3 column, the vss bus, and the pin's strap (length
    and width) down to the core's edge.

    Returns the mean rise of the fingers over the vss port per amp of the reference, with and
    without the two resistor bodies, and the worst branch's load.
    """
    net = network.Network(corner)
    current = REFERENCE_CURRENT
    finger = current / REFERENCE_FINGERS
    body = rppd_ohm(*REFERENCE_DEGEN)
    positions = network.cut_centres(head[0] + 0.05, head[1] - 0.05, 0.19, 0.29)
    bus_y = sum(vss_bus) / 2
    currents = {}
    for side, distance in (("left", port_x - (column[0] + column[1]) / 2),
                           ("right", port_x - (2 * middle - (column[0] + column[1]) / 2))):
        for stripe, (low, high) in enumerate(stripes):
            cuts = len(network.cut_centres(low + 0.05, high - 0.05, 0.19, 0.29))
            for column_index, fingers in ((1, 1), (3, 2), (5, 2)):
                node = (side, "finger", stripe, column_index)
                net.vias(1, node, (side, "stripe", stripe), cuts)
                currents[node] = finger * fingers
            centre = (low + high) / 2
            landing = min(positions, key=lambda p: abs(p - centre))
            net.line(2, group_length / 2, 4 * (high - low), (side, "stripe", stripe), (side, "edge", stripe))
            net.line(2, 3.3, high - low, (side, "edge", stripe), (side, "m2", landing))

        # inner head: metal2 over metal1, one via1 a cut, the body in equal slices
        net.strip(2, 0.5, [(side, "m2", p) for p in positions], positions)
        net.strip(1, 0.3, [(side, "m1", p) for p in positions], positions)
        net.strip(1, 0.3, [(side, "outer", p) for p in positions], positions)
        for p in positions:
            net.vias(1, (side, "m2", p), (side, "m1", p))
            net.resistor((side, "m1", p), (side, "outer", p), body * len(positions), tag="rppd")
            net.vias(1, (side, "outer", p), (side, "column", p))

        # outer head's column on two levels, down to the bus and along it to the port
        width = 2 * (column[1] - column[0])
        net.strip(2, width, [(side, "foot")] + [(side, "column", p) for p in positions], [bus_y] + positions)
        net.line(2, abs(distance), 4 * (vss_bus[1] - vss_bus[0]), (side, "foot"), "vss")

    # the two sides' sources joined below the rows
    net.resistor(("left", "m2", positions[0]), ("right", "m2", positions[0]),
                 2 * (net.cut[2] + net.cut[3]) + net.sheet[3] * 2 * (middle - group_left) / 0.6)

    net.line(2, pin[0], 4 * pin[1], "vss", "pin")

    volts = net.solve(currents, "pin")
    rise = sum(amps * volts[node] for node, amps in currents.items()) / current ** 2
    return {"ohm": rise, "route_ohm": rise - body / 2, "body_ohm": body, "load": net.worst(volts)}


def dump_path(drawn, trunk_x, width, top_y, corner="high"):
    """M2c's drain path as drawn: each drain column's via1 to via3 onto the vdd stripe of its row, the
    stripes on metal4 and metal5 to the post, the exit on metal4 and metal5 to the stage's edge, topmetal1 to
    the trunk and up it, and the pin's topvia1 array into the port.

    Returns the mean rise of the drain columns over the port per amp, with every column carrying an
    equal share of DUMP_CURRENT, and the worst branch's load against its dc limit.
    """
    net = network.Network(corner)
    columns, stripes, post, (exit_low, exit_high), right = (
        drawn[key] for key in ("columns", "stripes", "post", "exit", "right"))
    share = DUMP_CURRENT / len(columns)
    post_x = (post[0] + post[1]) / 2
    middles = [(low + high) / 2 for low, high in stripes]

    # every cut of the post's via4 and of the right end's via4 and topvia1 at its own place
    arrays = [(4, via_cuts(4, post[0], exit_low, post[1], exit_high)),
              (4, via_cuts(4, right - 3.0, exit_low, right, exit_high)),
              (5, via_cuts(5, right - 3.0, exit_low, right, exit_high))]
    xs = [post_x] + [x for _, (cut_xs, _) in arrays for x in cut_xs]
    ys = middles + [y for _, (_, cut_ys) in arrays for y in cut_ys]
    for level in (4, 5):
        net.plate(level, ("exit", level), [(post[0], exit_low, right, exit_high)], xs, ys)
    currents = {}
    for row, (low, high) in enumerate(stripes):
        cuts = network.cut_centres(drawn["first"] + 0.05, post[0] - 0.05, *VIA_RULES[1][:2])
        rows = len(network.cut_centres(low + 0.05, high - 0.05, *VIA_RULES[1][:2]))
        own = [x for x, column_row in columns if column_row == row]
        positions = sorted(set(cuts + own + [post_x]))
        for level in (4, 5):
            net.strip(level, high - low, [(row, level, p) for p in positions], positions)
        for p in cuts:
            net.vias(4, (row, 4, p), (row, 5, p), rows)
        for x in own:
            for level in (1, 2, 3):
                below = ("column", row, x) if level == 1 else ("column", row, x, level)
                above = (row, 4, x) if level == 3 else ("column", row, x, level + 1)
                net.vias(level, below, above, 2)
            currents[("column", row, x)] = share
        for level in (4, 5):
            net.resistor((row, level, post_x), net.at(("exit", level), post_x, middles[row]), 1e-6)

    for level, (cut_xs, cut_ys) in arrays:
        for x in cut_xs:
            for y in cut_ys:
                upper = net.at(("exit", 5), x, y) if level == 4 else "across"
                net.vias(level, net.at(("exit", level), x, y), upper)
    net.line(6, trunk_x + 1.5 - (right - 1.5), width, "across", "trunk")
    net.line(6, top_y + 1.5 - (exit_low + width / 2), 3.0, "trunk", "pin")
    xs, ys = via_cuts(5, trunk_x, top_y, trunk_x + 3.0, top_y + 3.0)
    net.vias(5, "pin", "port", len(xs) * len(ys))

    volts = net.solve(currents, "port")
    rise = sum(amps * volts[node] for node, amps in currents.items()) / DUMP_CURRENT ** 2
    return network.Bus(rise, *net.worst(volts))


def draw_bias(top, pcell, x, y):
    """draws lna_bias into gdstk cell `top` with its lower-left corner at (x, y)"""

    # device sizes, in um
    replica_finger = 5.0                        # xstack_replica, one finger
    stack_offset = (1.0, 9.4)                   # xstack_offset w, l
    line_resistors = [                          # horizontal rppd: name, w, l, left net, right net
        ("in_res", 1.0, 8.0, "iref", "in_drain"),
        ("shift_res", 1.0, 28.6, "shift_top", "vdd"),
        ("shift_bottom", 1.0, 17.2, "shift", "shift_bottom"),
        ("gate_feed", 1.0, 28.6, "gate_switched", "gate"),
        ("cas_filter", 0.5, 17.0, "cas_switched", "cas_gate"),
        ("gain_filter", 0.5, 17.0, "gain_switched", "cas_gain"),
        ("dump_filter", 0.5, 17.0, "dump_switched", "cas_dump"),
    ]
    sink_finger, sink_length = 4.0, 2.0         # every l=2u sink, ng fingers of 4 um
    # sink row, left to right: (group, unit) with unit "left", "full" or "right"
    sink_units = [("in", "left"), ("mirror", "full"), ("mirror", "full"), ("in", "full"), ("mirror", "full"),
                  ("loop", "full"), ("mirror", "full"), ("in", "full"), ("mirror", "full")]
    sink_nets = {                               # group: (middle node, drain, upper gate)
        "in": ("in_mid", "in_drain", "iref"),
        "mirror": ("mirror_mid", "mirror", "sink_gate"),
        "loop": ("loop_mid", "ref_gate", "sink_gate"),
    }                                           # every lower gate is in_drain
    mirror_finger, mirror_length = 5.0, 1.0     # common pmos row, one drain net per column pair
    mirror_groups = {"mirror_drain": 20, "ref_top": 103, "stack_copy": 10, "stack": 6, "mode_stack": 6,
                     "det_drain": 1}
    # single devices, bottom row nmos and top row pmos: name, w, l, ng, drain, gate, source
    switches_n = [
        ("gate_pass_n", 10.0, 0.13, 1, "ref_gate", "bias_en", "gate_switched"),
    ]
    switches_n_right = [
        ("sink_pass_n", 2.0, 0.13, 1, "iref", "bias_en", "sink_gate"),
        ("sink_pull", 1.0, 0.13, 1, "sink_gate", "enable_b", "vss"),
        ("ref_pull", 1.0, 0.13, 1, "ref_gate", "enable_b", "vss"),
        ("inv_n", 0.5, 0.13, 1, "enable_b", "bias_en", "vss"),
        ("gate_pull", 2.0, 0.13, 1, "gate_switched", "enable_b", "vss"),
        ("cas_pass_n", 2.0, 0.13, 1, "stack", "bias_en", "cas_switched"),
        ("cas_pull", 2.0, 0.13, 1, "cas_gate", "enable_b", "vss"),
        ("shift_switch", 2.0, 0.13, 1, "shift_bottom", "bias_en", "vss"),
        ("low_inv_n", 0.5, 0.13, 1, "low_b", "gain_low", "vss"),
        ("gain_nand_na", 1.0, 0.13, 1, "gain_on_b", "bias_en", "gain_nand_mid"),
        ("gain_nand_nb", 1.0, 0.13, 1, "gain_nand_mid", "low_b", "vss"),
        ("gain_inv_n", 0.5, 0.13, 1, "gain_on", "gain_on_b", "vss"),
        ("dump_nand_na", 1.0, 0.13, 1, "dump_on_b", "bias_en", "dump_nand_mid"),
        ("dump_nand_nb", 1.0, 0.13, 1, "dump_nand_mid", "gain_low", "vss"),
        ("dump_inv_n", 0.5, 0.13, 1, "dump_on", "dump_on_b", "vss"),
        ("gain_pass_n", 2.0, 0.13, 1, "mode_stack", "gain_on", "gain_switched"),
        ("gain_pull", 2.0, 0.13, 1, "gain_switched", "gain_on_b", "vss"),
        ("dump_pass_n", 2.0, 0.13, 1, "mode_stack", "dump_on", "dump_switched"),
        ("dump_pull", 2.0, 0.13, 1, "dump_switched", "dump_on_b", "vss"),
    ]
    switches_p = [
        ("p_cascode", 50.0, 0.5, 10, "mirror_drain", "shift", "mirror"),
        ("p_stack_cascode", 25.0, 0.5, 5, "stack_copy", "shift", "stack_sense"),
        ("shift_diode", 10.0, 0.5, 2, "shift", "shift", "shift_top"),
        ("loop", 10.0, 0.5, 2, "ref_gate", "shift", "ref_top"),
        ("p_det_cascode", 2.5, 0.5, 1, "det_bias", "shift", "det_drain"),
        ("p_off", 1.0, 0.13, 1, "mirror", "bias_en", "vdd"),
        ("sink_pass_p", 4.0, 0.13, 1, "iref", "enable_b", "sink_gate"),
        ("inv_p", 1.0, 0.13, 1, "enable_b", "bias_en", "vdd"),
        ("cas_pass_p", 4.0, 0.13, 1, "stack", "enable_b", "cas_switched"),
        ("low_inv_p", 1.0, 0.13, 1, "low_b", "gain_low", "vdd"),
        ("gain_nand_pa", 1.0, 0.13, 1, "gain_on_b", "bias_en", "vdd"),
        ("gain_nand_pb", 1.0, 0.13, 1, "gain_on_b", "low_b", "vdd"),
        ("gain_inv_p", 1.0, 0.13, 1, "gain_on", "gain_on_b", "vdd"),
        ("dump_nand_pa", 1.0, 0.13, 1, "dump_on_b", "bias_en", "vdd"),
        ("dump_nand_pb", 1.0, 0.13, 1, "dump_on_b", "gain_low", "vdd"),
        ("dump_inv_p", 1.0, 0.13, 1, "dump_on", "dump_on_b", "vdd"),
        ("gain_pass_p", 4.0, 0.13, 1, "mode_stack", "gain_on_b", "gain_switched"),
        ("dump_pass_p", 4.0, 0.13, 1, "mode_stack", "dump_on_b", "dump_switched"),
    ]
    gate_pass_p = ("gate_pass_p", 20.0, 0.13, 1, "ref_gate", "enable_b", "gate_switched")
    followers = [("stack_follower", 100.0, 0.13, 20, "vss", "stack_sense", "stack"),
                 ("mode_follower", 100.0, 0.13, 20, "vss", "stack_sense", "mode_stack")]
    caps = [("loop_cap", 58.0, "ref_gate"), ("cas_cap", 45.0, "cas_gate")]

    # channel buses, bottom to top, with their widths
    buses = [("vss", 2.0), ("sink_gate", 0.3), ("iref", 2.0), ("enable_b", 0.3), ("ref_gate", 0.3),
             ("stack", 0.3), ("gate", 2.0), ("gate_switched", 0.3), ("cas_switched", 0.3),
             ("cas_gate", 2.0), ("shift_top", 0.3), ("shift", 0.3),
             ("cas_gain", 1.0), ("cas_dump", 1.0), ("gain_switched", 0.3), ("dump_switched", 0.3),
             ("mode_stack", 0.3), ("gain_on", 0.3), ("dump_on", 0.3), ("gain_on_b", 0.3), ("dump_on_b", 0.3),
             ("gain_nand_mid", 0.3), ("dump_nand_mid", 0.3), ("low_b", 0.3), ("gain_low", 2.0),
             ("bias_en", 2.0), ("mirror", 0.8),
             ("mirror_drain", 0.8), ("ref_top", 1.6), ("det_drain", 0.3), ("vdd", 2.0),
             ("stack_copy", 0.3), ("stack_sense", 0.3), ("shift_bottom", 0.3), ("in_drain", 0.3)]
    landing_side = {"gate": "left", "cas_gate": "left", "ref_gate": "left", "ref_top": "left", "stack": "left",
                    "cas_gain": "left", "cas_dump": "left",
                    "iref": "right", "bias_en": "right", "gain_low": "right",
                    "vss": "right", "vdd": "right"}

    m1, m2, m3, m4, m5, tm1 = METALS[:6]
    v1, v2, v3 = VIAS[:3]

    def box(layer, x0, y0, x1, y1):
        rect(top, layer, x + x0, y + y0, x + x1, y + y1)

    def place(cell, dx, dy, rotation=0):
        top.add(gdstk.Reference(cell, (x + dx, y + dy), rotation=rotation))

    def cuts(layer, x0, y0, x1, y1, size=0.19, space=0.22):
        fill_cuts(top, layer, x + x0, y + y0, x + x1, y + y1, size, space)

    def square(layer, cx, cy, half):
        box(layer, cx - half, cy - half, cx + half, cy + half)

    def pin(cx, cy):
        """via1 on a metal1 column, with the column widened around it"""
        box(m1, cx - 0.13, cy - 0.25, cx + 0.13, cy + 0.25)
        square(v1, cx, cy, 0.095)
        square(m2, cx, cy, 0.15)

    # channel geometry
    channel = 15.0
    bus_y = {}
    level = channel
    for net, width in buses:
        bus_y[net] = (level, level + width)
        level += width + 0.3
    channel_top = level
    spans = {net: [] for net, _ in buses}
    verticals = []

    def free(px, y0, y1, half=0.15):
        # a column wider than the plain 0.3 um keeps the wide-line space (M3.e)
        return all(abs(px - xb) >= half + hb + (0.25 if max(half, hb) > 0.15 else 0.209)
                   or y0 >= b1 + 0.21 or b0 >= y1 + 0.21 for _, xb, b0, b1, hb in verticals)

    def tap(net, px, py, via2=True, pad=(0.15, 0.25), count=1):
        """metal3 from (px, py) to the net's channel bus, pad is the metal2 half width and half height;
        a net that carries current gets a column of count cuts a row, with via arrays at both ends"""
        low, high = bus_y[net]
        centre = (low + high) / 2
        if count > 1:
            half = (0.48 * count - 0.29) / 2 + 0.05
            if via2:
                box(m2, px - half, py - pad[1], px + half, py + pad[1])
                cuts(v2, px - half + 0.05, py - pad[1] + 0.05, px + half - 0.05, py + pad[1] - 0.05, 0.19, 0.29)
            y0, y1 = min(py - pad[1], low), max(py + pad[1], high)
            box(m3, px - half, y0, px + half, y1)
            cuts(v3, px - half + 0.05, low + 0.05, px + half - 0.05, high - 0.05, 0.19, 0.29)
            spans[net] += [px - half - 0.1, px + half + 0.1]
            verticals.append((net, px, y0, y1, half))
            return
        if via2:
            box(m2, px - pad[0], py - pad[1], px + pad[0], py + pad[1])
            square(v2, px, py, 0.095)
        y0, y1 = sorted((py, centre))
        box(m3, px - 0.15, y0 - 0.25, px + 0.15, y1 + 0.15 if y1 == centre else y1 + 0.25)
        if y1 != centre:
            box(m3, px - 0.15, y0 - 0.15, px + 0.15, y1 + 0.25)
        square(v3, px, centre, 0.095)
        spans[net] += [px - 0.25, px + 0.25]
        verticals.append((net, px, y0 - 0.25, y1 + 0.25, 0.15))

    def clear(net, places, py, count):
        """the first of places whose column to the net's bus meets no other net's column"""
        half = 0.15 if count == 1 else (0.48 * count - 0.29) / 2 + 0.05
        low, high = bus_y[net]
        for px in places:
            if free(px, min(py - 0.3, low), max(py + 0.3, high), half):
                return px
        raise SystemExit(f"lna_bias: no clear column for {net}")

    def gate_bar(fingers, length, dy, side):
        """poly bar joining fingers (left edges) below (side -1) or above (side 1) the active at dy"""
        low = dy - 0.62 if side < 0 else dy + 0.18
        for fx in fingers:
            left, right = (fx, fx + length) if length >= 0.3 else (fx + length / 2 - 0.15, fx + length / 2 + 0.15)
            box(GATPOLY, left, low, right, low + 0.44)
            cuts(CONT, left + 0.07, low + 0.14, right - 0.07, low + 0.30, 0.16, 0.18)
        return low + 0.07, low + 0.37

    escapes = []

    def mos(kind, name, w, l, ng, drain, gate, source, dx, dy, up, wide=()):
        """one device with straps on metal2, its gate contacted below and taken out at the right"""
        pitch = l + 0.38
        finger = round(w / ng, 3)
        cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        place(cell, dx, dy)
        width = pitch * ng + 0.3
        columns = [dx + 0.15 + pitch * k for k in range(ng + 1)]
        fingers = [dx + 0.34 + pitch * k for k in range(ng)]
        band = gate_bar(fingers, l, dy, -1)
        gate_x = dx + width + 0.45
        box(m1, min(fingers[0], fingers[0] + l / 2 - 0.15), band[0], dx + width + 0.1, band[1])
        square(v1, dx + width - 0.1, (band[0] + band[1]) / 2, 0.095)
        box(m2, dx + width - 0.25, band[0], gate_x + 0.15, band[1])
        tap(gate, gate_x, (band[0] + band[1]) / 2)

        # drain on odd columns, source on even ones
        near = dy + finger - 0.3 if up else dy + 0.3
        far = dy + finger - 0.9 if up else dy + 0.9
        if ng == 1:
            far = near
        pad = (0.3, 0.15) if ng > 1 else (0.15, 0.25)
        shift = 0.0 if ng > 1 else 0.1
        for net, first, level in ((drain, 1, near), (source, 0, far)):
            own = columns[first::2]
            for cx in own:
                pin(cx, level)
            if len(own) > 1:
                box(m2, own[0] - 0.15, level - 0.15, own[-1] + 0.15, level + 0.15)
            if net == "vss" and up:
                box(m2, own[0] - 0.15, 0.3, own[0] + 0.15, level + 0.25)
                square(v1, own[0], 0.55, 0.095)
            elif net == "det_bias":
                escapes.append((own[0], level))
            elif net in wide:
                tap(net, clear(net, own, level, 2), level, pad=(0.3, 0.15), count=2)
            else:
                box(m2, own[0] - pad[0], level + shift - pad[1], own[0] + pad[0], level + shift + pad[1])
                tap(net, own[0], level + shift, pad=pad)
        return width

    # stack replica, a dummy on each side with gate and columns on vss
    rx, ry = 1.5, 2.0
    sx, cy = rx + 1.11, ry
    place(pcell("nmos", w=f"{replica_finger:g}u", l="0.13u", ng="1"), sx, cy)
    box(GATPOLY, sx + 0.255, cy + replica_finger + 0.18, sx + 0.555, cy + replica_finger + 0.62)
    box(CONT, sx + 0.325, cy + replica_finger + 0.32, sx + 0.485, cy + replica_finger + 0.48)
    box(m1, sx + 0.255, cy + replica_finger + 0.25, sx + 0.555, cy + replica_finger + 0.55)
    square(v1, sx + 0.405, cy + replica_finger + 0.4, 0.095)
    tap("stack", sx + 0.405, cy + replica_finger + 0.4)
    replica_drain = (sx + 0.15, cy + 2.0)
    pin(*replica_drain)
    dummy_cell = pcell("nmos", w=f"{replica_finger:g}u", l="0.13u", ng="1")
    for dummy_x in (sx - 1.11, sx + 1.11):
        place(dummy_cell, dummy_x, cy)
        box(GATPOLY, dummy_x + 0.255, cy + replica_finger + 0.18, dummy_x + 0.555, cy + replica_finger + 0.62)
        box(CONT, dummy_x + 0.325, cy + replica_finger + 0.32, dummy_x + 0.485, cy + replica_finger + 0.48)
        box(m1, dummy_x + 0.07, cy + replica_finger - 0.1, dummy_x + 0.74, cy + replica_finger + 0.62)
        box(m1, dummy_x + 0.07, 0.5, dummy_x + 0.23, cy)

    # offset resistor, stack_source at its top
    ox = sx + 1.92 + 0.6
    place(pcell("rppd", w=f"{stack_offset[0]:g}u", l=f"{stack_offset[1]:g}u", b="0"), ox, ry)
    box(m1, ox + 0.02, 0.5, ox + stack_offset[0] - 0.02, ry - 0.13)
    top_pad = ry + stack_offset[1] + 0.28
    pin(sx + 0.66, cy + 3.5)
    box(m2, sx + 0.51, cy + 3.35, ox + stack_offset[0] / 2 + 0.15, cy + 3.65)
    box(m2, ox + stack_offset[0] / 2 - 0.15, min(cy + 3.35, top_pad - 0.25), ox + stack_offset[0] / 2 + 0.15,
        max(cy + 3.65, top_pad + 0.25))
    square(v1, ox + stack_offset[0] / 2, top_pad, 0.095)

    # gate feed switch
    dx = ox + stack_offset[0] + 0.9
    for name, w, l, ng, drain, gate, source in switches_n:
        dx += mos("nmos", name, w, l, ng, drain, gate, source, dx, ry, True) + 1.6

    # sink row: stacked l=2u pairs, units of four fingers between vss columns
    pitch = sink_length + 0.38
    # gates: each finger's net, with None for a lower finger (gate in_drain);
    # units: the upper fingers of each unit with their gate net
    columns, gates, units = [], [], []
    for group, unit in sink_units:
        middle, drain, gate = sink_nets[group]
        if unit == "left":
            columns += [drain, middle, "vss"]
            places = [gate, None]
        elif unit == "full":
            columns += [middle, drain, middle, "vss"]
            places = [None, gate, gate, None]
        else:
            columns += [middle, drain]
            places = [None, gate]
        units.append((gate, [len(gates) + k for k, g in enumerate(places) if g]))
        gates += places
    sink_x = dx + 4.0
    sink_cell = pcell("nmos", w=f"{sink_finger * len(gates):g}u", l=f"{sink_length:g}u",
                      ng=str(len(gates)))
    place(sink_cell, sink_x, ry)
    sink_width = pitch * len(gates) + 0.3
    sink_dummy = pcell("nmos", w=f"{sink_finger:g}u", l=f"{sink_length:g}u", ng="1")
    for dummy_x in (sink_x - 0.42 - pitch - 0.3, sink_x + sink_width + 0.42):
        place(sink_dummy, dummy_x, ry)
        box(GATPOLY, dummy_x + 0.34, ry - 0.62, dummy_x + 0.34 + sink_length, ry - 0.18)
        cuts(CONT, dummy_x + 0.41, ry - 0.48, dummy_x + 0.27 + sink_length, ry - 0.32, 0.16, 0.18)
        box(m1, dummy_x + 0.07, ry - 0.55, dummy_x + pitch + 0.23, ry - 0.25)
        box(m1, dummy_x + 0.07, 0.5, dummy_x + 0.23, ry)
        box(m1, dummy_x + pitch + 0.07, ry - 0.55, dummy_x + pitch + 0.23, ry)

    sink_columns = [sink_x + 0.15 + pitch * k for k in range(len(columns))]
    sink_fingers = [sink_x + 0.34 + pitch * k for k in range(len(gates))]
    lanes = {"vss": 0.35, "in_mid": 0.9, "mirror_mid": 1.45, "loop_mid": 2.0,
             "in_drain": 2.55, "mirror": 3.1, "ref_gate": 3.65}
    for net, lane in lanes.items():
        own = [c for c, n in zip(sink_columns, columns) if n == net]
        for cx in own:
            pin(cx, ry + lane)
        box(m2, own[0] - 0.15, ry + lane - 0.15, own[-1] + 0.15, ry + lane + 0.15)
    for cx in [c for c, n in zip(sink_columns, columns) if n == "vss"]:
        box(m2, cx - 0.15, 0.3, cx + 0.15, ry + lanes["vss"])
        square(v1, cx, 0.55, 0.095)

    # lower gates below, joined to the input's drains (in_drain)
    lower_fingers = [f for f, g in zip(sink_fingers, gates) if g is None]
    low = gate_bar(lower_fingers, sink_length, ry, -1)
    drain_columns = [c for c, n in zip(sink_columns, columns) if n == "in_drain"]
    box(m1, min(lower_fingers[0], drain_columns[0] - 0.08), low[0],
        max(lower_fingers[-1] + sink_length, drain_columns[-1] + 0.08), low[1])
    for cx in drain_columns:
        box(m1, cx - 0.08, low[0], cx + 0.08, ry)

    # upper gates above, one metal1 piece a unit: sink_gate on metal2 over the pieces,
    # iref on metal2 one line higher, reached by a metal1 riser
    high = gate_bar([f for f, g in zip(sink_fingers, gates) if g], sink_length, ry + sink_finger, 1)
    upper_line = (high[1] + 0.3, high[1] + 0.6)
    centres = {"sink_gate": [], "iref": []}
    for net, members in units:
        left, right = sink_fingers[members[0]], sink_fingers[members[-1]] + sink_length
        centre = (left + right) / 2
        box(m1, left, high[0], right, high[1])
        if net == "sink_gate":
            square(v1, centre, (high[0] + high[1]) / 2, 0.095)
        else:
            box(m1, centre - 0.15, high[0], centre + 0.15, upper_line[1])
            square(v1, centre, sum(upper_line) / 2, 0.095)
        centres[net].append(centre)
    box(m2, centres["sink_gate"][0] - 0.15, high[0], centres["sink_gate"][-1] + 0.15, high[1])
    box(m2, centres["iref"][0] - 0.15, upper_line[0], centres["iref"][-1] + 0.15, upper_line[1])

    def first(net):
        return next(c for c, n in zip(sink_columns, columns) if n == net)

    tap("in_drain", first("in_drain"), ry + lanes["in_drain"], pad=(0.3, 0.15))
    tap("mirror", first("mirror"), ry + lanes["mirror"], pad=(0.3, 0.15), count=2)
    tap("ref_gate", first("ref_gate"), ry + lanes["ref_gate"], pad=(0.3, 0.15))
    tap("sink_gate", centres["sink_gate"][-1], (high[0] + high[1]) / 2, pad=(0.3, 0.15))
    tap("iref", centres["iref"][1], sum(upper_line) / 2, pad=(0.3, 0.15))

    # switches right of the sink row
    dx = sink_x + sink_width + 0.42 + pitch + 0.3 + 1.2
    for name, w, l, ng, drain, gate, source in switches_n_right:
        dx += mos("nmos", name, w, l, ng, drain, gate, source, dx, ry, True) + 1.2
    bottom_right = dx

    # resistor line above the sink row
    ryl = ry + sink_finger + 1.6
    rxl = sink_x + 1.0
    while True:
        ends, start = [], rxl
        for name, w, l, left, right in line_resistors:
            origin = start + l + 0.61
            ends += [(left, origin - l - 0.28), (right, origin + 0.28)]
            start = origin + 0.61 + 1.2
        if all(free(px, ryl, sum(bus_y[net]) / 2) for net, px in ends):
            break
        rxl += 0.25
    for name, w, l, left, right in line_resistors:
        origin = rxl + l + 0.61
        place(pcell("rppd", w=f"{w:g}u", l=f"{l:g}u", b="0"), origin, ryl, rotation=math.pi / 2)
        for net, px in ((left, origin - l - 0.28), (right, origin + 0.28)):
            square(v1, px, ryl + w / 2, 0.095)
            tap(net, px, ryl + w / 2)
        rxl = origin + 0.61 + 1.2

    # top band: common pmos row interleaved, drains in pairs, single fingers at the ends
    ty = channel_top + 1.3
    mp = mirror_length + 0.38
    pairs = [n for n, count in mirror_groups.items() for _ in range(count // 2)]
    singles = [n for n, count in mirror_groups.items() if count % 2]
    # the smaller copies take turns, so xp_diode and xp_stack spread alike
    queues = [[n] * (mirror_groups[n] // 2) for n in mirror_groups if n != "ref_top"]
    others = []
    while any(queues):
        others += [queue.pop() for queue in queues if queue]
    main_pairs = [n for n in pairs if n == "ref_top"]
    step = len(pairs) / max(1, len(others))
    slots = {round(step * (k + 0.5)) for k in range(len(others))}
    spread = [others.pop(0) if k in slots and others else main_pairs.pop() for k in range(len(pairs))]
    # two single fingers take both ends; one takes the left end and the row ends on a source
    drains = [singles[-1]] + spread + ([singles[0]] if len(singles) == 2 else [])
    n_fingers = 2 * len(drains) - len(singles)
    px0 = 3.1
    mirror_cell = pcell("pmos", w=f"{mirror_finger * n_fingers:g}u", l=f"{mirror_length:g}u",
                        ng=str(n_fingers))
    place(mirror_cell, px0, ty)
    mcols = [px0 + 0.15 + mp * k for k in range(n_fingers + 1)]
    mfingers = [px0 + 0.34 + mp * k for k in range(n_fingers)]
    row_right = px0 + mp * n_fingers + 0.3
    rail = ty + mirror_finger + 0.6

    # sources up to the vdd rail, drains to lanes at the foot of the row
    for cx in mcols[1::2]:
        box(m1, cx - 0.08, ty + mirror_finger, cx + 0.08, rail + 0.2)
    # xp_ref's 1 mA gathers on a wider lane
    mlanes = {"det_drain": 0.3, "mirror_drain": 0.3, "stack_copy": 0.85, "stack": 1.4, "mode_stack": 1.95,
              "ref_top": 2.85}
    for net, lane in mlanes.items():
        own = [c for c, n in zip(mcols[0::2], drains) if n == net]
        for cx in own:
            pin(cx, ty + lane)
        half = 0.5 if net == "ref_top" else 0.15
        box(m2, own[0] - 0.15, ty + lane - half, own[-1] + 0.15, ty + lane + half)
        count = {"ref_top": 3, "mirror_drain": 2}.get(net, 1)
        tap(net, clear(net, own, ty + lane, count), ty + lane, pad=(0.3, half - 0.05 if count > 1 else 0.15),
            count=count)

    # gate band below, dummies at both ends with gate and columns on vdd
    box(GATPOLY, mfingers[0], ty - 0.62, mfingers[-1] + mirror_length, ty - 0.18)
    cuts(CONT, mfingers[0] + 0.07, ty - 0.48, mfingers[-1] + mirror_length - 0.07, ty - 0.32, 0.16, 0.18)
    box(m1, mfingers[0], ty - 0.55, mfingers[-1] + mirror_length, ty - 0.25)
    gate_pin = mfingers[len(mfingers) // 2] + 0.5
    square(v1, gate_pin, ty - 0.4, 0.095)
    tap("mirror", gate_pin, ty - 0.4)
    mdummy = pcell("pmos", w=f"{mirror_finger:g}u", l=f"{mirror_length:g}u", ng="1")
    for dummy_x in (px0 - 0.42 - mp - 0.3, row_right + 0.42):
        place(mdummy, dummy_x, ty)
        box(GATPOLY, dummy_x + 0.34, ty - 0.62, dummy_x + 0.34 + mirror_length, ty - 0.18)
        cuts(CONT, dummy_x + 0.41, ty - 0.48, dummy_x + 0.27 + mirror_length, ty - 0.32, 0.16, 0.18)
        box(m1, dummy_x + 0.07, ty - 0.55, dummy_x + mp + 0.23, ty - 0.25)
        for cx in (dummy_x + 0.15, dummy_x + mp + 0.15):
            box(m1, cx - 0.08, ty - 0.55, cx + 0.08, rail + 0.2)

    box(PSD, px0 - 0.42 - mp - 0.3 - 0.18, ty - 0.3, row_right + 0.42 + mp + 0.3 + 0.18, ty + mirror_finger + 0.3)

    # pmos switches and cascodes right of the row, in the same well
    dx = row_right + 0.42 + mp + 0.3 + 1.5
    for name, w, l, ng, drain, gate, source in switches_p:
        wide = ("mirror", "mirror_drain") if name == "p_cascode" else ()
        dx += mos("pmos", name, w, l, ng, drain, gate, source, dx, ty, False, wide) + 1.2
    well_right = dx - 0.5

    # well tie along the top of the row
    well_left = px0 - 0.42 - mp - 0.3 - 0.6
    tap_length = round(well_right - well_left - 0.6, 1)
    place(pcell("ntap1", w="1u", l=f"{tap_length:g}u"), well_left + 0.3 + tap_length, rail - 0.1,
          rotation=math.pi / 2)
    box(m1, well_left + 0.38, rail - 0.02, well_left + 0.3 + tap_length - 0.08, rail + 0.82)
    box(NWELL, well_left, ty - 0.31, well_right, rail + 1.24)

    # vdd: metal2 over the tie's metal1, down to the bus in three columns of via arrays
    box(m2, well_left + 0.38, rail + 0.05, well_left + 0.3 + tap_length - 0.08, rail + 0.75)
    cuts(v1, well_left + 0.43, rail + 0.1, well_left + 0.3 + tap_length - 0.13, rail + 0.7, 0.19, 0.29)
    for share in (0.15, 0.5, 0.85):
        px = round(well_left + share * tap_length, 2)
        while not free(px, bus_y["vdd"][0], rail + 0.7, 0.625):
            px += 0.05
        tap("vdd", px, rail + 0.4, count=3)
    feed = 10e-6 * sum(mirror_groups.values())
    rows = len(network.cut_centres(bus_y["vdd"][0] + 0.05, bus_y["vdd"][1] - 0.05, 0.19, 0.29))
    column = network.route([network.Vias(2, 3), network.Strip(3, rail + 0.4 - sum(bus_y["vdd"]) / 2, 1.25),
                            network.Vias(3, 3 * rows)], feed / 3)
    print("lna_bias: supply feed %.2f mA in three columns, %.2f ohm a column, worst branch at %.2f of its limit (%s)"
          % (feed * 1e3, column.ohm, column.load, column.branch))

    # gate feed pmos in its own well on ref_gate
    name, w, l, ng, drain, gate, source = gate_pass_p
    gx = well_right + 2.2
    mos("pmos", name, w, l, ng, drain, gate, source, gx, ty, False)
    own_tap = pcell("ntap1", w="1u", l="3u")
    place(own_tap, gx + 1.7, ty + 1.0)
    box(NWELL, gx - 0.35, ty - 0.31, gx + 2.94, ty + w + 0.31)
    pin(gx + 2.2, ty + 2.5)
    tap("ref_gate", gx + 2.2, ty + 2.5)
    block_width = gx + 4.0

    # both followers right of the caps, above the row, each in its own well on its source
    fx = 1.6 + sum(size + 2.2 for _, size, _ in caps) + 1.0
    ex = escapes[0][0]
    for name, w, l, ng, drain, gate, source in followers:
        finger = w / ng
        width = 0.51 * ng + 0.3
        fy = rail + 1.24 + 1.9 + 0.31
        while not (all(free(px, channel, fy + 1.0) for px in (fx + 0.15, fx + 0.66, fx + width + 0.45))
                   and (fx + width + 1.0 < ex - 0.6 or fx > ex + 0.6)):
            fx += 0.25
        mos("pmos", name, w, l, ng, drain, gate, source, fx, fy, False)
        tap_y = fy + finger + 0.5
        follower_tap = round(width - 0.2, 1)
        place(pcell("ntap1", w="1u", l=f"{follower_tap:g}u"), fx + 0.1 + follower_tap, tap_y,
              rotation=math.pi / 2)
        box(m1, fx + 0.18, tap_y + 0.08, fx + 0.1 + follower_tap - 0.08, tap_y + 0.92)
        for k in range(0, ng + 1, 2):
            cx = fx + 0.15 + 0.51 * k
            box(m1, cx - 0.08, fy + finger, cx + 0.08, tap_y + 0.3)
        box(NWELL, fx - 0.4, fy - 0.31, fx + width + 0.4, tap_y + 1.31)
        fx += width + 3.0

    # replica drain out to the right, clear of the row's verticals
    px, py = replica_drain
    while not free(px + 0.35, py, bus_y["stack_sense"][1]):
        px += 0.05
    box(m2, replica_drain[0] - 0.15, py - 0.15, px + 0.5, py + 0.15)
    tap("stack_sense", px + 0.35, py)

    # caps above the top band, each plate out through a tab at its foot
    capy = rail + 1.24 + 4.0
    cap_x = 1.6
    for (name, size, net), vss_tab in zip(caps, (24.0, 20.0)):
        place(pcell("cmim", w=f"{size:g}u", l=f"{size:g}u"), cap_x, capy)
        tab = cap_x + 6.0
        while not free(tab + 1.0, channel, capy):
            tab += 0.5
        box(tm1, tab, capy - 3.4, tab + 2.0, capy + 1.0)
        via_stack(top, x + tab, y + capy - 3.4, x + tab + 2.0, y + capy - 1.4, 3, 6)
        tap(net, tab + 1.0, capy - 2.4, via2=False)
        tab = cap_x + vss_tab
        while not free(tab + 1.0, channel, capy):
            tab += 0.5
        box(m5, tab, capy - 3.4, tab + 2.0, capy - 0.6)
        via_stack(top, x + tab, y + capy - 3.4, x + tab + 2.0, y + capy - 1.4, 3, 5)
        tap("vss", tab + 1.0, capy - 2.4, via2=False)
        cap_x += size + 2.2
    block_height = capy + max(size for _, size, _ in caps) + 1.2

    # det_bias straight up to the top edge
    ex, ey = escapes[0]
    box(m2, ex - 0.15, ey - 0.25, ex + 0.15, ey + 0.25)
    square(v2, ex, ey, 0.095)
    box(m3, ex - 0.15, ey - 0.25, ex + 0.15, block_height)
    box(m3, ex - 1.0, block_height - 2.0, ex + 1.0, block_height)
    verticals.append(("det_bias", ex, ey - 0.25, block_height, 0.15))

    # vss from the substrate strip at both ends
    ptap(top, x + 0.3, y + 0.3, x + block_width - 0.3, y + 0.8)
    for px in (1.0, block_width - 1.0):
        box(m2, px - 0.625, 0.3, px + 0.625, 0.8)
        cuts(v1, px - 0.575, 0.35, px + 0.575, 0.75, 0.19, 0.29)
        tap("vss", px, 0.55, count=3)

    # buses, port nets out to their edge
    landings = {}
    for net, width in buses:
        low, high = bus_y[net]
        left, right = min(spans[net]), max(spans[net])
        side = landing_side.get(net)
        if side == "left":
            left = 0.0
            landings[net] = (4, (0.0, low, 2.0, high))
        elif side == "right":
            right = block_width
            landings[net] = (4, (block_width - 2.0, low, block_width, high))
        box(m4, left, low, right, high)
    landings["det_bias"] = (3, (ex - 1.0, block_height - 2.0, ex + 1.0, block_height))

    # metal3 verticals must not meet
    for i, (net_a, xa, a0, a1, ha) in enumerate(verticals):
        for net_b, xb, b0, b1, hb in verticals[i + 1:]:
            space = 0.25 if max(ha, hb) > 0.15 else 0.209
            if net_a != net_b and abs(xa - xb) < ha + hb + space and a0 < b1 + 0.21 and b0 < a1 + 0.21:
                sys.exit(f"lna_bias: metal3 clash {net_a} at {xa:.2f} and {net_b} at {xb:.2f}")

    print("lna_bias: %.1f x %.1f um" % (block_width, block_height))
    return {net: (level, (round(x + b[0], 3), round(y + b[1], 3), round(x + b[2], 3), round(y + b[3], 3)))
            for net, (level, b) in landings.items()}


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
    pair = pcell("nmos", w="24u", l="0.3u", ng="12")
    dummy = pcell("nmos", w="2u", l="0.3u", ng="1")
    switch = pcell("nmos", w="4u", l="0.13u", ng="2")
    mirror = pcell("pmos", w="16u", l="0.5u", ng="8")
    well_tap = pcell("ntap1", w="1u", l="7.34u")
    rbias = pcell("rppd", w="0.5u", l="48u", b="0")
    rload = pcell("rppd", w="1u", l="10u", b="0")
    rpin = pcell("rppd", w="1u", l="3.8u", b="0")
    ccouple = pcell("cmim", w="12u", l="10u")
    cbias = pcell("cmim", w="10u", l="10u")
    csense = pcell("cmim", w="14u", l="14u")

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


def main(gds_path, png_path):
    library = gdstk.Library("lna_core", unit=1e-6, precision=1e-9)
    pcell = PcellMaker(library)
    top = library.new_cell("lna_core")

    # blocks: the bias to the right of m1 and m2, the detector above the drain
    stage, geometry = draw_stage(top, pcell, 0.0, 0.0)
    stage_right = max(box[2] for _, box in stage.values())
    print("centroid distance: m1 to reference %.3f um, m2a and m2b to reference cascode %.3f um" % (
        geometry["centroid_m1_reference_um"], geometry["centroid_m2_cascode_um"]))
    print("centroids: " + ", ".join("%s (%.3f, %.3f) um" % (name, *point) for name, point in
                                    geometry["centroid_m2"].items())
          + "; largest distance between them %.3f um" % geometry["centroid_m2_spread_um"])
    gate_ohm = geometry["gate_ohm"]
    carried = {"m1": model.M1_GATE_OHM, "m2a": model.M2A_GATE_OHM, "m2b": model.M2B_GATE_OHM,
               "m2c": model.M2C_GATE_OHM}
    print("gate resistance from the drawn contacts with the kit's rf-form rshg and rgo: "
          + ", ".join("%s %.4f ohm" % (name, gate_ohm[name]) for name in carried)
          + "; the model carries " + ", ".join("%.4f" % carried[name] for name in carried))
    wrong = [name for name in carried if abs(gate_ohm[name] - carried[name]) > 1e-3]
    if wrong:
        sys.exit("lna_core: the gate resistance in rapello/model.py must be the drawn gates' "
                 + ", ".join("%s %.4f ohm" % (name, gate_ohm[name]) for name in wrong))
    bus, route = geometry["bus"], geometry["route"]
    print("m1 source bus %.3f ohm to the src port, high-end values, worst branch at %.2f of its limit (%s)"
          % (bus.ohm, bus.load, bus.branch))
    print("reference source %.2f ohm to the vss port: route %.3f ohm, two resistors of %.2f ohm, "
          "worst branch at %.2f of its limit (%s)" % (route["ohm"], route["route_ohm"], route["body_ohm"],
                                                      *route["load"]))

    # the reference's source must copy 5 x (ls loss + bus), so the drawn resistor follows the estimate
    ls_loss = 2 * math.pi * 3e9 * blocks.spiral("ls") / SPIRAL_Q
    target = REFERENCE_RATIO * (ls_loss + bus.ohm)
    body = 2 * (target - route["route_ohm"])
    width = REFERENCE_DEGEN[0]
    length = rppd_length(body, width)
    print("reference source wanted %.3f ohm, %d x (ls loss %.3f + bus %.3f): xref_degen l = %.3f um, drawn %.3f um"
          % (target, REFERENCE_RATIO, ls_loss, bus.ohm, length, REFERENCE_DEGEN[1]))
    if abs(length - REFERENCE_DEGEN[1]) > 0.02 * length:
        sys.exit("lna_core: xref_degen l must be %.2f um to copy the source bus" % length)

    # the extraction holds no resistance, so the macro's netlist carries what the two source
    # paths do not share: the bus less a fifth of the reference's route
    residual = bus.ohm - route["route_ohm"] / REFERENCE_RATIO
    drawn = blocks.source_bus()
    print("source bus residual %.3f ohm, bus less a fifth of the reference route; rsource_bus in the macro %.3f ohm"
          % (residual, drawn))
    if abs(residual - drawn) > 0.005:
        sys.exit("lna_core: rsource_bus in circuits/rapello.sp must be %.3f ohm" % residual)
    columns = {"vss": 0.5, "gate": 3.0, "ref_gate": 4.6, "ref_top": 5.7, "cas_gate": 7.3, "stack": 8.9,
               "cas_gain": 10.0, "cas_dump": 11.6}
    widths = {"vss": 2.0, "gate": 1.0, "ref_gate": 0.5, "ref_top": 1.0, "cas_gate": 1.0, "stack": 0.5,
              "cas_gain": 1.0, "cas_dump": 1.0}
    bias_x = stage_right + 13.8
    bias_y = stage["vss"][1][1] - 4.5
    bias = draw_bias(top, pcell, bias_x, bias_y)
    detector_x, detector_y = stage["drain"][1][0] - 6.0, stage["drain"][1][3] + 6.0
    shapes = len(top.polygons), len(top.references)
    detector = draw_detector(top, pcell, detector_x, detector_y)
    detector_top = drawn_extent(top, *shapes)[3]

    # stage to bias across the gap: out on the landing's level, a metal3 column, metal4 to the bias
    for net in ("gate", "ref_top", "ref_gate", "cas_gate", "stack", "cas_gain", "cas_dump"):
        level, (x0, y0, x1, y1) = stage[net]
        _, (bx0, by0, bx1, by1) = bias[net]
        c0 = stage_right + columns[net]
        c1 = c0 + widths[net]
        wire(top, level, x1, y0, c1, y1)
        via_stack(top, c0, y0, c1, y1, min(level, 3), max(level, 3))
        wire(top, 3, c0, min(y0, by0), c1, max(y1, by1))
        via_stack(top, c0, by0, c1, by1, 3, 4)
        wire(top, 4, c0, by0, bx1, by1)

    # drain: stage to detector, and a strap to the left that rises to the tank at the top edge
    sx0, sy0, sx1, sy1 = stage["drain"][1]
    dx0, dy0, dx1, dy1 = detector["drain"][1]
    via_stack(top, sx0, sy1, sx1, dy0, 4, 5)
    drain_strap = (sx0 - 14.0, sy1 + 1.0, sx0 - 10.0, sy1 + 5.0)
    via_stack(top, drain_strap[0], drain_strap[1], sx0, drain_strap[3], 4, 5)

    # det_bias over the top of the detector
    _, (bx0, by0, bx1, by1) = bias["det_bias"]
    _, (dx0, dy0, dx1, dy1) = detector["det_bias"]
    route_y = detector_top + 2.4
    wire(top, 3, bx0, by1, bx1, route_y + 2.0)
    via_stack(top, bx0, route_y, bx1, route_y + 2.0, 3, 4)
    wire(top, 4, dx1 + 0.5, route_y, bx1, route_y + 2.0)
    wire(top, 4, dx1 + 0.5, dy0, dx1 + 2.5, route_y + 2.0)
    wire(top, 4, dx0, dy0, dx1 + 2.5, dy1)

    # vdd on metal5 around the right and over the top, into the landings on metal4
    _, (bx0, by0, bx1, by1) = bias["vdd"]
    _, (dx0, dy0, dx1, dy1) = detector["vdd"]
    trunk_x, top_y = bx1 + 4.0, route_y + 6.0
    wire(top, 4, bx0, by0, trunk_x + 3.0, by1)
    via_stack(top, trunk_x, by0, trunk_x + 3.0, by1, 4, 5)
    wire(top, 5, trunk_x, by0, trunk_x + 3.0, top_y + 3.0)
    wire(top, 5, dx1 + 3.5, top_y, trunk_x + 3.0, top_y + 3.0)
    wire(top, 5, dx1 + 3.5, dy0, dx1 + 5.5, top_y + 3.0)
    via_stack(top, dx1 + 3.5, dy0, dx1 + 5.5, dy1, 4, 5)
    wire(top, 4, dx0, dy0, dx1 + 5.5, dy1)
    label(top, 5, trunk_x + 1.5, top_y + 1.5, "vdd")

    # m2c's drains to the vdd port on topmetal1 of their own, across the bias and up the trunk
    _, (vx0, vy0, vx1, vy1) = stage["vdd"]
    vdd_width = 6.0
    wire(top, 6, vx0, vy0, trunk_x + 3.0, vy0 + vdd_width)
    wire(top, 6, trunk_x, vy0, trunk_x + 3.0, top_y + 3.0)
    fill_cuts(top, VIAS[4], trunk_x + 0.42, top_y + 0.42, trunk_x + 2.58, top_y + 2.58, 0.42, 0.42)
    dump = dump_path(geometry["dump"], trunk_x, vdd_width, top_y)
    print("m2c drain to the vdd port at %.0f mA: %.3f ohm, high-end values, worst branch at %.2f of its limit (%s)"
          % (DUMP_CURRENT * 1e3, dump.ohm, dump.load, dump.branch))
    if dump.load >= 1:
        sys.exit("lna_core: m2c's path to vdd carries more than the kit's dc limit")

    # vss: stage, bias and detector on one trunk below the bias and up the gap
    _, (bx0, by0, bx1, by1) = bias["vss"]
    _, (sx0, sy0, sx1, sy1) = stage["vss"]
    _, (dx0, dy0, dx1, dy1) = detector["vss"]
    bottom_y = bias_y - 6.0
    v0 = stage_right + columns["vss"]
    v1 = v0 + widths["vss"]
    wire(top, 4, bx0, by0, trunk_x - 2.0, by1)
    wire(top, 4, trunk_x - 5.0, bottom_y, trunk_x - 2.0, by1)
    wire(top, 4, v0, bottom_y, trunk_x - 2.0, bottom_y + 3.0)
    wire(top, 4, v0, bottom_y, v1, sy1)
    wire(top, 4, sx0, sy0, v1, sy1)
    via_stack(top, v0, sy0, v1, sy1, 4, 5)
    wire(top, 5, v0, sy0, v1, dy1)
    via_stack(top, dx1 + 0.5, dy0, dx1 + 2.5, dy1, 4, 5)
    wire(top, 5, dx1 + 0.5, dy0, v1, dy1)
    wire(top, 4, dx0, dy0, dx1 + 2.5, dy1)

    # ports at the core's edge, each on the side that the macro meets: in from the left, src and
    # vss below to ls and ground, drain above to the tank, the bias pins at the right and the
    # tester's pins above
    top_edge, right_edge = top_y + 3.0, trunk_x + 3.0
    x0, y0, x1, y1 = drain_strap
    fill_cuts(top, VIAS[4], x0 + 0.42, y0 + 0.42, x1 - 0.42, y1 - 0.42, 0.42, 0.42)
    wire(top, 6, x0, y0, x1, top_edge)
    pins = {"drain": (6, (x0, top_edge - 2.0, x1, top_edge))}
    for net in ("iref", "bias_en", "gain_low"):
        _, (x0, y0, x1, y1) = bias[net]
        wire(top, 4, x1, y0, right_edge, y1)
        pins[net] = (4, (right_edge - 2.0, y0, right_edge, y1))
    for net, column in (("det_out", 6.13), ("test_en", 9.13)):
        _, (x0, y0, x1, y1) = detector[net]
        c0 = x1 + column
        wire(top, 4, x1, y0, c0 + 2.0, y1)
        via_stack(top, c0, y0, c0 + 2.0, y1, 3, 4)
        wire(top, 3, c0, y0, c0 + 2.0, top_edge)
        pins[net] = (3, (c0, top_edge - 2.0, c0 + 2.0, top_edge))
    pins["vss"] = stage["vss_pin"]
    pins.update({net: stage[net] for net in ("in", "src")})
    pins["vdd"] = (5, (trunk_x, top_y, trunk_x + 3.0, top_edge))
    for net, (level, (x0, y0, x1, y1)) in pins.items():
        label(top, level, (x0 + x1) / 2, (y0 + y1) / 2, net)
    edges = at_edge(top, pins)
    print("ports at the core's edge: " + ", ".join(f"{net} {side}" for net, side in edges.items()))

    os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
    library.write_gds(gds_path)
    plot(top, png_path)


if __name__ == "__main__":
    main(*sys.argv[1:3])

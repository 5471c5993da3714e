"""Draw lna_decap: a regular cap_cmim array with its damping rppd, on wide top-plate and bottom-plate metal.

Run with the project's venv: python layout/lna_decap.py build/gds/lna_decap.gds doc/lna_decap.png
"""
import os
import sys

import gdstk
import numpy as np

from kit import (METALS, VIA_RULES, VIAS, PcellMaker, fill_cuts, instances, label, layer_extent, plot, rect,
                 rppd_length, rppd_ohm, tie_ring, via_cuts, via_stack)
from network import Network, Strip, Vias, route

# array: the direct bank's two rows above the damped bank's four, w and l of each cap in um
COLUMNS = 4
DIRECT_ROWS = 1
DAMPED_ROWS = 2
DIRECT_CAP = (70.0, 70.0)
DAMPED_CAP = (70.0, 70.0)

# the pcell's metal5 reaches 0.6 um past the mim, so the bottom plates abut at this gap
MIM_MARGIN = 0.6
PLATE_GAP = 2 * MIM_MARGIN

# tie ring, and the metal5 frame from the ring to the plates
RING = 1.0
FRAME = 3.0

# damping band between the banks
RESISTOR_GAP = 14.0
BAND_GAP = 2.0
STACK = 6.0
# the topmetal1 straps stop short of the heads, so the vdd and damped straps keep TM1.b
STRAP_RECESS = 1.0

# the damping branch, near sqrt(1 nH / 88 pF)
DAMPING_OHM = 3.4

RIPPLE = 10e-3
MESH_STEP = 4.0


def damping_resistors():
    """w and l in um and the count of the damping rppd in the bank's netlist"""
    sizes = [(params["w"] * 1e6, params["l"] * 1e6) for nodes, params in instances("lna_decap").values()
             if nodes[-1] == "rppd"]
    if not sizes or len({(round(w, 4), round(l, 4)) for w, l in sizes}) != 1:
        raise SystemExit(f"lna_decap: circuits/lna_decap.sp must place xdamp rppd of one size, found {sizes}")
    return (round(sizes[0][0], 4), round(sizes[0][1], 4), len(sizes))


def shares(net, plate, boxes, current):
    """current split equally between the boxes and spread over each by area, as currents on the plate's nodes"""
    nodes = net.plates[plate]
    xs = np.array(sorted({x for x, _ in nodes}))
    ys = np.array(sorted({y for _, y in nodes}))
    out = {}
    for x0, y0, x1, y1 in boxes:
        inside_x = xs[(xs >= x0) & (xs <= x1)]
        inside_y = ys[(ys >= y0) & (ys <= y1)]
        weight_x = np.diff(np.r_[x0, (inside_x[1:] + inside_x[:-1]) / 2, x1])
        weight_y = np.diff(np.r_[y0, (inside_y[1:] + inside_y[:-1]) / 2, y1])
        for x, wx in zip(inside_x, weight_x):
            for y, wy in zip(inside_y, weight_y):
                node = net.at(plate, x, y)
                out[node] = out.get(node, 0.0) + current / len(boxes) * wx * wy / ((x1 - x0) * (y1 - y0))
    return out


def mean_rise(net, currents, ground):
    """Ohm of a plate between spread currents, as the power it takes over the current squared, and its worst branch."""
    volts = net.solve(currents, ground)
    total = sum(amps for amps in currents.values() if amps > 0)
    return sum(amps * volts[node] for node, amps in currents.items()) / total ** 2, net.worst(volts)


def main(gds_path, png_path):
    width, length, count = damping_resistors()
    library = gdstk.Library("lna_decap", unit=1e-6, precision=1e-9)
    pcell = PcellMaker(library)
    top = library.new_cell("lna_decap")
    direct_cell = pcell("cmim", w=f"{DIRECT_CAP[0]:g}u", l=f"{DIRECT_CAP[1]:g}u")
    damped_cell = pcell("cmim", w=f"{DAMPED_CAP[0]:g}u", l=f"{DAMPED_CAP[1]:g}u")
    resistor = pcell("rppd", w=f"{width:g}u", l=f"{length:g}u", b="0")
    mim, metal5, topmetal1 = (36, 0), METALS[4], METALS[5]

    # plate pitch and the band's heights
    pitch_x = DIRECT_CAP[0] + PLATE_GAP
    edge = RING + FRAME
    block_width = 2 * edge + COLUMNS * pitch_x
    damped_top = edge + DAMPED_ROWS * (DAMPED_CAP[1] + PLATE_GAP)
    heads = sorted((polygon.bounding_box() for polygon in resistor.polygons
                    if (polygon.layer, polygon.datatype) == METALS[0]), key=lambda box: box[0][1])
    (head_x0, low_y0), (head_x1, low_y1) = heads[0]
    (_, high_y0), (_, high_y1) = heads[-1]
    resistor_y = damped_top + BAND_GAP + STACK - low_y0
    direct_bottom = resistor_y + high_y1 + STACK + BAND_GAP
    block_height = direct_bottom + DIRECT_ROWS * (DIRECT_CAP[1] + PLATE_GAP) + edge

    # capacitors
    direct, damped = [], []
    for row in range(DAMPED_ROWS + DIRECT_ROWS):
        is_direct = row >= DAMPED_ROWS
        cell, size = (direct_cell, DIRECT_CAP) if is_direct else (damped_cell, DAMPED_CAP)
        base = direct_bottom + (row - DAMPED_ROWS) * (size[1] + PLATE_GAP) if is_direct \
            else edge + row * (size[1] + PLATE_GAP)
        for column in range(COLUMNS):
            origin = (edge + MIM_MARGIN + column * pitch_x, base + MIM_MARGIN)
            top.add(gdstk.Reference(cell, origin))
            (direct if is_direct else damped).append((layer_extent(cell, topmetal1, origin), layer_extent(cell, mim, origin)))

    # damping resistors side by side in the band, body across it, the low head to the damped bank
    group = count * width + (count - 1) * RESISTOR_GAP
    resistor_x = [block_width / 2 - group / 2 + k * (width + RESISTOR_GAP) for k in range(count)]
    damped_strap_top = resistor_y + low_y1 - STRAP_RECESS
    vdd_strap_bottom = resistor_y + high_y0 + STRAP_RECESS
    landings = {"damped": [], "vdd": []}
    for x in resistor_x:
        top.add(gdstk.Reference(resistor, (x, resistor_y)))
        for y0, y1 in ((low_y0, low_y1), (high_y0, high_y1)):
            head = (x + head_x0 + 0.05, resistor_y + y0 + 0.05, x + head_x1 - 0.05, resistor_y + y1 - 0.05)
            fill_cuts(top, VIAS[0], *head, *VIA_RULES[0][:2])

        # a metal2 to metal5 stack out from each head, topvia1 under its strap
        low_stack = (x + head_x0, resistor_y + low_y0 - STACK, x + head_x1, resistor_y + low_y1)
        high_stack = (x + head_x0, resistor_y + high_y0, x + head_x1, resistor_y + high_y1 + STACK)
        for side, stack, (y0, y1) in (("damped", low_stack, (low_stack[1], damped_strap_top)),
                                      ("vdd", high_stack, (vdd_strap_bottom, high_stack[3]))):
            via_stack(top, *stack, 2, 5)
            size, space, below, above = VIA_RULES[4]
            fill_cuts(top, VIAS[4], stack[0] + above, y0 + above, stack[2] - above, y1 - above, size, space)
            xs, ys = via_cuts(5, stack[0], y0, stack[2], y1)
            landings[side] += [(cut_x, cut_y) for cut_x in xs for cut_y in ys]

    # top plates: each bank's plates merged into one sheet, reaching its strap in the band
    sheet_x0, sheet_x1 = direct[0][0][0], direct[-1][0][2]
    damped_sheet = (sheet_x0, damped[0][0][1], sheet_x1, damped_strap_top)
    vdd_sheet = (sheet_x0, vdd_strap_bottom, sheet_x1, block_height)
    for box in (damped_sheet, vdd_sheet):
        rect(top, topmetal1, *box)

    # bottom plates: the abutted metal5 of each bank, joined across the band between the stacks and by the frame
    vss_metal5 = [
        (edge, edge, block_width - edge, damped_top),
        (edge, direct_bottom, block_width - edge, block_height - edge),
        (0.0, 0.0, block_width, edge),
        (0.0, block_height - edge, block_width, block_height),
        (0.0, 0.0, edge, block_height),
        (block_width - edge, 0.0, block_width, block_height),
    ]
    ends = [edge] + [x + offset for x in resistor_x for offset in (head_x0 - BAND_GAP, head_x1 + BAND_GAP)]
    ends.append(block_width - edge)
    vss_metal5 += [(left, damped_top, right, direct_bottom) for left, right in zip(ends[::2], ends[1::2])]
    for box in vss_metal5:
        rect(top, metal5, *box)

    # substrate-tie ring under the frame, stacked up to it every 50 um or so
    tie_ring(top, 0.0, 0.0, block_width, block_height, RING)
    for start, stop, along_x in ((0.0, block_width, True), (0.0, block_height, False)):
        for centre in np.round(np.linspace(start + 10.0, stop - 10.0, max(2, int((stop - start) / 50.0))), 1):
            for offset in (0.0, (block_height if along_x else block_width) - RING):
                box = (centre - 2.0, offset, centre + 2.0, offset + RING) if along_x else \
                      (offset, centre - 2.0, offset + RING, centre + 2.0)
                via_stack(top, *box, 1, 5)

    # ports: the top edge, vdd on the direct bank's sheet and vss on the frame under it. the estimates
    # below end on that whole edge, so a narrower feed at the macro adds its own spreading.
    label(top, 6, block_width / 2, block_height - 1.0, "vdd")
    label(top, 5, block_width / 2, block_height - 1.0, "vss")
    print("lna_decap: %.1f x %.1f um, %d direct and %d damped cap_cmim, %d rppd w %g l %g um"
          % (block_width, block_height, len(direct), len(damped), count, width, length))

    # each stack as series cuts, metal2 from the head's via1 row out to the middle of its via2 array
    via1 = via_cuts(1, head_x0, low_y0, head_x1, low_y1)
    via2 = via_cuts(2, head_x0, low_y0 - STACK, head_x1, low_y1)
    stacks = {}
    for side in ("damped", "vdd"):
        stacks[side] = route([Vias(1, len(via1[0]) * len(via1[1])), Strip(2, STACK / 2, head_x1 - head_x0)]
                             + [Vias(level, len(via2[0]) * len(via2[1])) for level in (2, 3, 4)]
                             + [Vias(5, len(landings[side]) // count)], RIPPLE / count)
    stack_ohm = {side: bus.ohm / count for side, bus in stacks.items()}

    # top plates as meshes, each topvia1 cut a node carrying an equal share
    plates = {}
    for side, rects, boxes in (("vdd", [vdd_sheet], []), ("damped", [damped_sheet], [box for box, _ in damped])):
        net = Network("high")
        lines_x = [x for x, _ in landings[side]] + [line for box in boxes for line in (box[0], box[2])]
        lines_y = [y for _, y in landings[side]] + [line for box in boxes for line in (box[1], box[3])]
        net.plate(6, side, rects, lines_x, lines_y, MESH_STEP, f"{side} TopMetal1")
        points = [net.at(side, x, y) for x, y in landings[side]]
        if side == "vdd":
            port = [node for (x, y), node in net.plates[side].items() if y == round(block_height, 4)]
            plates[side] = mean_rise(net, {node: RIPPLE / len(points) for node in points}, port)
        else:
            currents = {node: -RIPPLE / len(points) for node in points} | shares(net, side, boxes, RIPPLE)
            plates[side] = mean_rise(net, currents, points[0])

    # bottom plates of the damped bank back to the top edge
    net = Network("high")
    mims = [box for _, box in damped]
    net.plate(5, "vss", vss_metal5, [line for box in mims for line in (box[0], box[2])],
              [line for box in mims for line in (box[1], box[3])], MESH_STEP, "vss Metal5")
    port = [node for (x, y), node in net.plates["vss"].items() if y == round(block_height, 4)]
    plates["vss"] = mean_rise(net, shares(net, "vss", mims, RIPPLE), port)

    vdd_ohm = stack_ohm["vdd"] + plates["vdd"][0]
    damped_ohm = stack_ohm["damped"] + plates["damped"][0]
    wiring = vdd_ohm + damped_ohm + plates["vss"][0]
    print("damping wiring at the kit's high-end values: vdd port to rppd %.4f ohm (top plate %.4f, stack %.4f), "
          "rppd to damped caps %.4f ohm (stack %.4f, top plates %.4f), damped bottom plates to vss port %.4f ohm, "
          "%.4f ohm in all" % (vdd_ohm, plates["vdd"][0], stack_ohm["vdd"], damped_ohm, stack_ohm["damped"],
                               plates["damped"][0], plates["vss"][0], wiring))

    # the ripple is ac, so the dc rule is only a yardstick
    loads = [(bus.load, f"{side} stack {bus.branch}") for side, bus in stacks.items()]
    loads += [(load, tag) for _, (load, tag) in plates.values()]
    load, where = max(loads)
    print("ripple %.0f mA peak through the damping branch, an estimate against the dc rule: "
          "worst branch at %.3f of its limit (%s)" % (RIPPLE * 1e3, load, where))

    # the rppd make up what the wiring leaves of the designed branch
    wanted = count * (DAMPING_OHM - wiring)
    needed = rppd_length(wanted, width)
    print("damping branch %.3f ohm: %d rppd of %.3f ohm in parallel and %.4f ohm of wiring, so xdamp l = %.3f um; "
          "netlist %.3f um (%.3f ohm each)"
          % (DAMPING_OHM, count, wanted, wiring, needed, length, rppd_ohm(width, length)))
    if abs(needed - length) > 0.005:
        sys.exit("lna_decap: xdamp l in circuits/lna_decap.sp must be %.3f um to hold the damping branch" % needed)

    os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
    library.write_gds(gds_path)
    plot(top, png_path)


if __name__ == "__main__":
    main(*sys.argv[1:3])

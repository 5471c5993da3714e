"""Draw lna_tank: the feed filter array, the tuning and tap capacitors and the feed resistor.

Run with the project's venv: python layout/lna_tank.py build/gds/lna_tank.gds doc/lna_tank.png
"""
import math
import os
import sys

import gdstk

import network
from kit import METALS, VIA_RULES, PcellMaker, instances, label, plot, rect, tie_ring, via_cuts, via_stack

# array of 5 x 3 sites: the tank site in the lower left, fourteen filter capacitors in the rest
COLUMNS, ROWS = 5, 3
FILTER = 70.0
GAP = 4.0
PITCH = FILTER + GAP
RING = 1.5
ORIGIN = RING + 2.5
WIDTH = 2 * ORIGIN + (COLUMNS - 1) * PITCH + FILTER
HEIGHT = 2 * ORIGIN + (ROWS - 1) * PITCH + FILTER
STRAP = 20.0

# the tank's sizes as its netlist gives them, so the drawn tank follows the schematic
DEVICES = instances("lna_tank")
TUNE, TAP = (DEVICES[name][1]["w"] * 1e6 for name in ("xtune", "xtap"))
FEED = tuple(f"{DEVICES['xfeed'][1][key] * 1e6:g}u" for key in ("w", "l"))
FILTERS = sorted(name for name in DEVICES if name.startswith("xfilter"))
FEED_CURRENT = 5e-3
RPPD_LIMIT_MA_PER_UM = 1.2

# tank site, in um from the block's lower left
TAP_AT = (4.5, 3.5)
TUNE_AT = (27.5, 3.5)
FEED_AT = (56.0, 14.0)
DRAIN_PIN = 3.0
FEED_PIN = 6.0
VDD_ROUTE = (34.0, 44.0)
FEED_STRAP = (20.0, 40.0)
STACK = 6.0


def head_stack(top, head, outward):
    """Metal1 to topmetal1 over an rppd head, widened by outward (negative to the left), so that
    via1 is not a single column."""
    x0, y0, x1, y1 = head
    left, right = (x0, x1 + outward) if outward > 0 else (x0 + outward, x1)
    via_stack(top, left, y0, right, y1, 1, 6)
    return left, right


def heads_on_end(cell, x, y):
    """The rppd's two metal1 heads, left then right, once the cell is turned a quarter to the left at (x, y)."""
    boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == METALS[0]]
    turned = [(x - y1, y + x0, x - y0, y + x1) for (x0, y0), (x1, y1) in boxes]
    return sorted(turned)


def cut_count(level, x0, y0, x1, y1):
    xs, ys = via_cuts(level, x0, y0, x1, y1)
    return len(xs) * len(ys)


def head_network(head, stack, joined, length, width):
    """The wiring from a port to one rppd head: the port's topmetal1 route of length and width, which
    meets the head's stack over joined (y0, y1), then the stack cut by cut level down to the head's
    metal1, where the body takes an equal share of the current at every via1.

    Returns the mean rise of the head over the port per amp, and the worst branch's load.
    """
    net = network.Network("high")
    size, space, below, _ = VIA_RULES[0]
    rows = network.cut_centres(head[0] + below, head[1] - below, size, space)
    span = stack[1] - stack[0]
    cuts = {level: cut_count(level, stack[0], head[0], stack[1], head[1]) / len(rows) for level in range(1, 6)}
    for a, b in zip(rows[:-1], rows[1:]):
        inside = joined[0] <= (a + b) / 2 <= joined[1]
        net.strip(6, span + (width if inside else 0.0), [(6, a), (6, b)], [a, b])
        for level in range(1, 6):
            net.strip(level, span, [(level, a), (level, b)], [a, b])
    for y in rows:
        for level in range(1, 6):
            net.vias(level, (level, y), (level + 1, y), cuts[level])
    middle = min(rows, key=lambda y: abs(y - sum(joined) / 2))
    net.line(6, length, width, "port", (6, middle))
    share = FEED_CURRENT / len(rows)
    currents = {(1, y): share for y in rows}
    volts = net.solve(currents, "port")
    rise = sum(amps * volts[node] for node, amps in currents.items()) / FEED_CURRENT ** 2
    return network.Bus(rise, *net.worst(volts))


def site(column, row):
    return ORIGIN + column * PITCH, ORIGIN + row * PITCH


def main(gds_path, png_path):
    library = gdstk.Library("lna_tank", unit=1e-6, precision=1e-9)
    pcell = PcellMaker(library)
    top = library.new_cell("lna_tank")
    m5, tm1 = METALS[4], METALS[5]

    # filter capacitors on one vss sheet of metal5, out to the ring on the outer sites
    filter_cell = pcell("cmim", w=f"{FILTER:g}u", l=f"{FILTER:g}u")
    sites = [(c, r) for r in range(ROWS) for c in range(COLUMNS) if (c, r) != (0, 0)]
    sizes = {(DEVICES[name][1]["w"] * 1e6, DEVICES[name][1]["l"] * 1e6) for name in FILTERS}
    if len(FILTERS) != len(sites) or sizes != {(FILTER, FILTER)}:
        sys.exit(f"lna_tank: the array holds {len(sites)} filter capacitors of {FILTER:g} um, the netlist "
                 f"{len(FILTERS)} of {sorted(sizes)}")
    for column, row in sites:
        x, y = site(column, row)
        top.add(gdstk.Reference(filter_cell, (x, y)))
        x0 = 0.0 if column == 0 else x - GAP / 2
        x1 = WIDTH if column == COLUMNS - 1 else x + FILTER + GAP / 2
        y0 = 0.0 if row == 0 else y - GAP / 2
        y1 = HEIGHT if row == ROWS - 1 else y + FILTER + GAP / 2
        rect(top, m5, x0, y0, x1, y1)

    # top plates joined across every gap between filter sites
    middle = (FILTER - STRAP) / 2
    for column, row in sites:
        x, y = site(column, row)
        if (column + 1, row) in sites:
            rect(top, tm1, x + FILTER - 1.0, y + middle, x + PITCH + 1.0, y + middle + STRAP)
        if (column, row + 1) in sites:
            rect(top, tm1, x + middle, y + FILTER - 1.0, x + middle + STRAP, y + PITCH + 1.0)

    # substrate ring, tied to the sheet at the middle of every outer site
    tie_ring(top, 0.0, 0.0, WIDTH, HEIGHT, RING)
    for column, row in sites:
        x, y = site(column, row)
        span = (x + FILTER / 2 - 10.0, x + FILTER / 2 + 10.0)
        rise = (y + FILTER / 2 - 10.0, y + FILTER / 2 + 10.0)
        if row == 0:
            via_stack(top, span[0], 0.0, span[1], RING, 1, 5)
        if row == ROWS - 1:
            via_stack(top, span[0], HEIGHT - RING, span[1], HEIGHT, 1, 5)
        if column == 0:
            via_stack(top, 0.0, rise[0], RING, rise[1], 1, 5)
        if column == COLUMNS - 1:
            via_stack(top, WIDTH - RING, rise[0], WIDTH, rise[1], 1, 5)

    # tap and tuning capacitors, their top plates joined on a short strap
    top.add(gdstk.Reference(pcell("cmim", w=f"{TAP:g}u", l=f"{TAP:g}u"), TAP_AT))
    top.add(gdstk.Reference(pcell("cmim", w=f"{TUNE:g}u", l=f"{TUNE:g}u"), TUNE_AT))
    rect(top, tm1, TAP_AT[0] + TAP - 1.0, TUNE_AT[1] + 4.0, TUNE_AT[0] + 1.0, TUNE_AT[1] + 8.0)
    drain_x = TUNE_AT[0] + TUNE / 2
    rect(top, tm1, drain_x - DRAIN_PIN / 2, 0.0, drain_x + DRAIN_PIN / 2, TUNE_AT[1] + 1.0)
    label(top, 6, drain_x, RING / 2, "drain")

    # rf_out: the tap's bottom plate out to the left edge
    rf_y = TAP_AT[1] + TAP / 2
    rect(top, m5, 0.0, rf_y - 5.0, TAP_AT[0], rf_y + 5.0)
    label(top, 5, RING / 2, rf_y, "rf_out")

    # tuning bottom plate to the ring and along to the sheet
    tune_right = TUNE_AT[0] + TUNE + 0.6
    via_stack(top, TUNE_AT[0] - 0.6, 0.0, TUNE_AT[0] + 2.4, RING, 1, 5)
    rect(top, m5, TUNE_AT[0] - 0.6, 0.0, TUNE_AT[0] + 2.4, TUNE_AT[1])
    rect(top, m5, tune_right - 1.0, TUNE_AT[1] - 0.6, ORIGIN + PITCH - GAP / 2 + 0.5, TUNE_AT[1] + 7.0)

    # feed resistor on end, vdd head to the left and feed head to the right
    fx, fy = FEED_AT
    feed_cell = pcell("rppd", w=FEED[0], l=FEED[1], b="0")
    top.add(gdstk.Reference(feed_cell, (fx, fy), rotation=math.pi / 2))
    vdd_head, feed_head = heads_on_end(feed_cell, fx, fy)
    vdd_left, vdd_right = head_stack(top, vdd_head, vdd_head[2] - vdd_head[0] - STACK)
    feed_left, feed_right = head_stack(top, feed_head, STACK - (feed_head[2] - feed_head[0]))

    # vdd along the top of the tank site to the left edge
    rect(top, tm1, 0.0, VDD_ROUTE[0], vdd_right, VDD_ROUTE[1])
    label(top, 6, RING / 2, sum(VDD_ROUTE) / 2, "vdd")

    # feed down to the lower edge and across to the first filter plate
    rect(top, tm1, feed_left, 0.0, feed_left + FEED_PIN, fy + 2.0)
    label(top, 6, feed_left + FEED_PIN / 2, RING / 2, "feed")
    first_plate = site(1, 0)[0] + 1.0
    rect(top, tm1, feed_left, FEED_STRAP[0], first_plate, FEED_STRAP[1])

    # vss label on the ring's upper edge
    label(top, 1, WIDTH / 2, HEIGHT - RING / 2, "vss")

    # vdd to feed wiring at the high-end values, each head on its own
    head = (feed_head[1], feed_head[3])
    vdd_side = head_network(head, (vdd_left, vdd_right), VDD_ROUTE, (vdd_left + vdd_right) / 2,
                            VDD_ROUTE[1] - VDD_ROUTE[0])
    feed_side = head_network(head, (feed_left, feed_right), (head[0], fy + 2.0), fy, FEED_PIN)
    wiring = vdd_side.ohm + feed_side.ohm
    worst = max((vdd_side.load, vdd_side.branch), (feed_side.load, feed_side.branch))
    rppd_load = FEED_CURRENT * 1e3 / float(FEED[0][:-1])

    print("lna_tank: %.1f x %.1f um" % (WIDTH, HEIGHT))
    print("vdd to feed wiring %.3f ohm at the high-end values (vdd side %.3f, feed side %.3f), rppd excluded"
          % (wiring, vdd_side.ohm, feed_side.ohm))
    print("dc at %.0f mA: worst wiring branch at %.3f of its limit (%s); xfeed %.3f mA/um against %.1f mA/um"
          % (FEED_CURRENT * 1e3, worst[0], worst[1], rppd_load, RPPD_LIMIT_MA_PER_UM))
    if worst[0] > 1.0:
        sys.exit("lna_tank: the feed path is over its dc limit")

    os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
    library.write_gds(gds_path)
    plot(top, png_path)


if __name__ == "__main__":
    main(*sys.argv[1:3])

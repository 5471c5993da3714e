"""Kit helpers shared by the layout scripts of lna_core, lna_tank and lna_decap."""
import os
import sys
import tempfile

import gdstk

import network

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from rapello.blocks import spice_number  # noqa: E402


# layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]

CIRCUITS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits")

# rppd at tt: sheet in ohm a square and each head's contact in ohm um (rsh_rppd and rzspec)
RPPD_SHEET = 260.0
RPPD_HEAD = 35.0

# via size, space and enclosure by the metal below and above, in um, shared with the estimates
VIA_RULES = network.VIA_RULES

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

    def __call__(self, kind, **params):
        params = {k: normal(v) for k, v in params.items()}
        key = (kind, tuple(sorted(params.items())))
        if key in self.cache:
            return self.cache[key]
        name = cell_name(kind, params)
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


def normal(value):
    """A PCell parameter as one spelling: '10.0u' and '10u' are the same device."""
    text = str(value)
    number, unit = (text[:-1], text[-1]) if text[-1:].isalpha() else (text, "")
    try:
        return f"{float(number):g}{unit}"
    except ValueError:
        return text


def cell_name(kind, params):
    """A PCell's cell name from its device and parameters, e.g. nmos_l0p13u_ng7_w35u."""
    words = [kind] + [f"{k}{v}" for k, v in sorted(params.items())]
    return "_".join(words).replace(".", "p").replace("-", "m")


def instances(block):
    """Every instance of circuits/BLOCK.sp as {name: (nodes, {parameter: value})}, values in SI units."""
    path = os.path.join(CIRCUITS, block + ".sp")
    found = {}
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if not fields or fields[0][0].lower() not in "xrc":
                continue
            words = [f for f in fields[1:] if "=" not in f]
            params = {k: spice_number(v) for k, v in (f.split("=", 1) for f in fields[1:] if "=" in f)}
            found[fields[0]] = (words, params)
    if not found:
        raise SystemExit(f"{path} holds no instance")
    return found


def rppd_ohm(width, length):
    """One rppd of width and length in um at the kit's typical sheet, with its two head contacts."""
    return RPPD_SHEET * length / (width + 0.006) + 2 * RPPD_HEAD / width


def rppd_length(ohm, width):
    """The length in um that gives one rppd of width um that resistance."""
    return (ohm - 2 * RPPD_HEAD / width) * (width + 0.006) / RPPD_SHEET


def via_cuts(level, x0, y0, x1, y1):
    """Centres (xs, ys) of the cuts that via_stack places from metal level to level + 1 in the box."""
    size, space, below, above = VIA_RULES[level - 1]
    inset = max(below, above)
    return (network.cut_centres(x0 + inset, x1 - inset, size, space),
            network.cut_centres(y0 + inset, y1 - inset, size, space))


def layer_extent(cell, layer, origin=(0.0, 0.0)):
    """Bounding box of one layer of a cell, moved to origin."""
    boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    x, y = origin
    return (min(box[0][0] for box in boxes) + x, min(box[0][1] for box in boxes) + y,
            max(box[1][0] for box in boxes) + x, max(box[1][1] for box in boxes) + y)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def fill_cuts(cell, layer, x0, y0, x1, y1, size, space):
    """An array of square cuts centred in the box, where the estimates of network.py count them."""
    for x in network.cut_centres(x0, x1, size, space):
        for y in network.cut_centres(y0, y1, size, space):
            left, bottom = round(x - size / 2, 3), round(y - size / 2, 3)
            rect(cell, layer, left, bottom, left + size, bottom + size)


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


def tie_ring(cell, x0, y0, x1, y1, width=1.0):
    """A closed substrate-tie ring of the given width whose outer edge is the box."""
    ptap(cell, x0, y0, x1, y0 + width)
    ptap(cell, x0, y1 - width, x1, y1)
    ptap(cell, x0, y0 + width + 0.4, x0 + width, y1 - width - 0.4)
    ptap(cell, x1 - width, y0 + width + 0.4, x1, y1 - width - 0.4)
    for x_left in (x0, x1 - width):
        rect(cell, METALS[0], x_left, y0, x_left + width, y1)


def wire(cell, level, x0, y0, x1, y1):
    """A rectangle of metal level (1 = Metal1) between two corners given in any order."""
    rect(cell, METALS[level - 1], min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def drawn_extent(cell, polygons, references):
    """Bounding box (x0, y0, x1, y1) of what was drawn into cell after it held that many polygons and references."""
    boxes = [polygon.bounding_box() for polygon in cell.polygons[polygons:]]
    boxes += [reference.bounding_box() for reference in cell.references[references:]]
    boxes = [box for box in boxes if box is not None]
    return (min(box[0][0] for box in boxes), min(box[0][1] for box in boxes),
            max(box[1][0] for box in boxes), max(box[1][1] for box in boxes))


def at_edge(cell, pins):
    """The side of cell's bounding box that each pin's box (level, (x0, y0, x1, y1)) reaches; exits if one reaches none."""
    (left, bottom), (right, top) = cell.bounding_box()
    sides = {}
    for net, (_, (x0, y0, x1, y1)) in pins.items():
        reached = [side for side, touches in (("left", abs(x0 - left) < 1e-3), ("bottom", abs(y0 - bottom) < 1e-3),
                                              ("right", abs(x1 - right) < 1e-3), ("top", abs(y1 - top) < 1e-3))
                   if touches]
        if not reached:
            sys.exit(f"{cell.name}: port {net} does not reach the cell's edge")
        sides[net] = "/".join(reached)
    return sides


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

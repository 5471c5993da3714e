"""Draw lna_core: kit PCells placed by hand, wired by hand-placed rectangles and vias.

Run with the project's venv: python layout/lna_core.py build/gds/lna_core.gds doc/lna_core.png
"""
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
    fill_cuts(cell, CONT, x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07, 0.16, 0.18)


def bus_resistance(level, length, width):
    return SHEET_OHM[level - 1] * length / width


def main(gds_path, png_path):
    library = gdstk.Library("lna_core", unit=1e-6, precision=1e-9)
    pcell = PcellMaker(library)
    top = library.new_cell("lna_core")

    # blocks are placed here as they are drawn

    os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
    library.write_gds(gds_path)


if __name__ == "__main__":
    main(*sys.argv[1:3])

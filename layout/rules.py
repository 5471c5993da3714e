"""The kit's substrate-tie distance and its spacing rules beside wide metal, measured on a built GDS with the worst figure of each.

python layout/rules.py GDS TOPCELL [--passive]
--passive is for a block of capacitors and resistors only: it must hold no N+ outside a well, and the
tie distance then has nothing to measure. Exits 1 when a rule is broken, 2 when the check cannot run.
"""
import sys

import klayout.db as db
import numpy as np

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)

TIE_DISTANCE_UM = 20.0
SAMPLE_UM = 0.25

# (name, layer, width above which a line is wide, parallel run above which the space holds,
# least space), in um, as the kit's deck writes them
WIDE_RULES = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


class CheckError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")
    top = layout.cell(top_name)
    if top is None:
        raise CheckError(f"{path} has no cell {top_name}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def nplus(layout, top):
    """N+ outside a well: active without p+ implant and outside every n-well."""
    return (region(layout, top, ACTIV) - region(layout, top, PSD) - region(layout, top, NWELL)).merged()


def tie_distance(layout, top):
    """Largest distance from any point of N+ outside a well to the nearest contacted substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    if activ.is_empty():
        raise CheckError("no Activ in the layout")
    diffusion = nplus(layout, top)
    ties = (activ & psd - nwell).merged().interacting(cont)
    if diffusion.is_empty():
        raise CheckError("no N+ outside a well, so the tie rule has nothing to measure")
    if ties.is_empty():
        raise CheckError("no contacted substrate tie in the layout")

    dbu = layout.dbu
    boxes = np.array([[box.left, box.bottom, box.right, box.top]
                      for box in (polygon.bbox() for polygon in ties.decompose_trapezoids_to_region().each())])
    step = int(round(SAMPLE_UM / dbu))
    worst, where = -1.0, None
    for polygon in diffusion.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        xs = np.append(np.arange(box.left, box.right, step), box.right)
        ys = np.append(np.arange(box.bottom, box.top, step), box.top)
        points = np.array([(x, y) for x in xs for y in ys if polygon.inside(db.Point(int(x), int(y)))])
        dx = np.maximum(np.maximum(boxes[None, :, 0] - points[:, None, 0], 0), points[:, None, 0] - boxes[None, :, 2])
        dy = np.maximum(np.maximum(boxes[None, :, 1] - points[:, None, 1], 0), points[:, None, 1] - boxes[None, :, 3])
        nearest = np.sqrt(dx.astype(float) ** 2 + dy.astype(float) ** 2).min(axis=1)
        index = int(nearest.argmax())
        if nearest[index] > worst:
            worst, where = float(nearest[index]), tuple(points[index])
    return worst * dbu, where


def wide_spacing(layout, top, layer, width, run, limit):
    """Least space from any line to the wide part of a line, over a parallel run longer than run, in um, or None.

    The wide part is what is left of the metal after it is shrunk and grown again by half the width, and
    only it is measured, as the kit's deck does, so a narrow line that ends in a wide pad is wide along the
    pad alone. The kit's deck runs its check shielded, and where both lines are wide their facing edges are
    edges of the wide part too, so as installed here it reports no space between two wide lines; this
    check is transparent.
    """
    metal = region(layout, top, layer)
    if metal.is_empty():
        return None
    dbu = layout.dbu
    half = int(round(width / dbu / 2))
    wide_parts = metal.sized(-half).sized(half)
    if wide_parts.is_empty():
        return None
    search = int(round(2 * limit / dbu))
    projection = int(round(run / dbu)) + 1
    pairs = metal.separation_check(wide_parts, search, False, db.Metrics.Projection, None, projection, None,
                                   False)
    distances = [pair.distance() * dbu for pair in pairs.each()]
    return min(distances) if distances else None


def main(path, top_name, passive=False):
    layout, top = load(path, top_name)
    broken = False
    print(f"{top_name} in {path}")

    if passive:
        area = nplus(layout, top).area() * layout.dbu ** 2
        broken |= area > 0
        if area > 0:
            print(f"LU.b the passive block holds {area:.3f} um2 of N+ outside a well BROKEN")
        else:
            print("LU.b substrate tie distance: no N+ outside a well, as in a passive block, so nothing to measure")
    else:
        distance, where = tie_distance(layout, top)
        state = "met" if distance <= TIE_DISTANCE_UM else "BROKEN"
        broken |= distance > TIE_DISTANCE_UM
        x, y = (value * layout.dbu for value in where)
        print(f"LU.b substrate tie distance worst = {distance:.2f} um at ({x:.2f}, {y:.2f}) "
              f"(at most {TIE_DISTANCE_UM:g} um) {state}")

    if all(layout.find_layer(*rule[1]) is None for rule in WIDE_RULES):
        raise CheckError("no metal layer in the layout")
    for name, layer, width, run, limit in WIDE_RULES:
        space = wide_spacing(layout, top, layer, width, run, limit)
        if space is None:
            print(f"{name} space beside lines over {width:g} um: none within {2 * limit:g} um "
                  f"(at least {limit:g} um) met")
            continue
        state = "met" if space >= limit - 1e-6 else "BROKEN"
        broken |= space < limit - 1e-6
        print(f"{name} space beside lines over {width:g} um worst = {space:.3f} um "
              f"(at least {limit:g} um) {state}")
    return 1 if broken else 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) not in (2, 3) or arguments[2:] not in ([], ["--passive"]):
        print(__doc__)
        sys.exit(2)
    try:
        sys.exit(main(arguments[0], arguments[1], passive=arguments[2:] == ["--passive"]))
    except CheckError as error:
        print(f"rules: cannot check: {error}")
        sys.exit(2)

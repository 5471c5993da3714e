"""Two of the kit's rules measured again on a built GDS, each with its worst figure.

python layout/rules.py GDS TOPCELL
Exits 1 when a rule is broken, 2 when the check cannot run.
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

# (name, layer, width above which a line is wide, parallel run, least space), in um
WIDE_RULES = [
    ("M1.e", (8, 0), 0.3, 0.0, 0.22),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.c", (134, 0), 5.0, 50.0, 5.0),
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


def tie_distance(layout, top):
    """Largest distance from any point of N+ outside a well to the nearest contacted substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    if activ.is_empty():
        raise CheckError("no Activ in the layout")
    nplus = (activ - psd - nwell).merged()
    ties = (activ & psd - nwell).merged().interacting(cont)
    if nplus.is_empty():
        raise CheckError("no N+ outside a well, so the tie rule has nothing to measure")
    if ties.is_empty():
        raise CheckError("no contacted substrate tie in the layout")

    dbu = layout.dbu
    boxes = np.array([[box.left, box.bottom, box.right, box.top]
                      for box in (polygon.bbox() for polygon in ties.decompose_trapezoids_to_region().each())])
    step = int(round(SAMPLE_UM / dbu))
    worst, where = -1.0, None
    for polygon in nplus.decompose_trapezoids_to_region().each():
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
    """Least space beside lines wider than width with a parallel run over run, in um, or None."""
    metal = region(layout, top, layer)
    if metal.is_empty():
        return None
    dbu = layout.dbu
    half = int(round(width / dbu / 2)) + 1
    wide_parts = metal.sized(-half).sized(half) & metal
    if wide_parts.is_empty():
        return None
    wide = metal.interacting(wide_parts)
    narrow = metal.not_interacting(wide_parts)
    search = int(round(2 * limit / dbu))
    projection = int(round(run / dbu)) if run > 0 else None
    pairs = db.EdgePairs()
    pairs += wide.space_check(search, False, db.Metrics.Projection, None, projection, None)
    pairs += wide.separation_check(narrow, search, False, db.Metrics.Projection, None, projection, None)
    distances = [pair.distance() * dbu for pair in pairs.each() if touches(pair, wide_parts)]
    return min(distances) if distances else None


def touches(pair, wide_parts):
    """The pair has an edge on the wide part of a line."""
    for edge in (pair.first, pair.second):
        probe = db.Region(db.Box(edge.bbox()).enlarged(1, 1))
        if not (probe & wide_parts).is_empty():
            return True
    return False


def main(path, top_name):
    layout, top = load(path, top_name)
    broken = False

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
    if len(sys.argv) != 3:
        print(__doc__)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except CheckError as error:
        print(f"rules: cannot check: {error}")
        sys.exit(2)

"""The drawn cases of tests/cases/rules.toml, shared by the rule script's tests and its run against the kit's deck."""
import tomllib
from pathlib import Path

import gdstk

CASES = tomllib.loads((Path(__file__).parent / "cases" / "rules.toml").read_text())


def write(path, rects):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("top")
    for (layer, datatype), box in rects:
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer, datatype=datatype))
    library.write_gds(path)
    return path


def tie(x0, y0):
    """A contacted substrate tie, 1 um square, with its lower-left corner at (x0, y0)."""
    box = [x0, y0, x0 + 1.0, y0 + 1.0]
    return [((1, 0), box), ((14, 0), box), ((8, 0), box),
            ((6, 0), [x0 + 0.42, y0 + 0.42, x0 + 0.58, y0 + 0.58])]


def base():
    """A small n+ square with a tie beside it, so every case has its tie figure."""
    return [((1, 0), CASES["tie"]["nplus"])] + tie(2.0, 0.0)


def wide(rule, offset):
    """A line just wider than the rule's width and a narrow neighbour at the rule's space plus offset."""
    layer = tuple(rule["layer"])
    space = round(rule["limit"] + offset, 3)
    line = [10.0, 10.0, 10.0 + rule["width"] + 0.1, 10.0 + rule["run"] + 1.0]
    neighbour = [line[2] + space, line[1], line[2] + space + 0.3, line[3]]
    return [(layer, line), (layer, neighbour)], space


def shape(case):
    """The rectangles of a [[shape]] case."""
    return [((layer, datatype), box) for layer, datatype, *box in case["rects"]]

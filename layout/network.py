from collections import namedtuple

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

# level n is metal n (1 is Metal1, 7 is TopMetal2), and cut n joins metal n to metal n + 1
METAL_NAMES = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUT_NAMES = ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# ohm a square and ohm a cut, target and maximum of the SG13G2 Process Specification rev. 1.2,
# sections 2.13 and 2.14. the kit measures them at 27 C and metal rises by about 3500 ppm/K above
# that. the contact is RCM1NSD, metal1 to silicided n+ active.
KIT = {
    "high": ([0.135, 0.103, 0.103, 0.103, 0.103, 0.021, 0.0145], [22.0, 20.0, 20.0, 20.0, 20.0, 4.0, 2.2]),
    "typical": ([0.110, 0.088, 0.088, 0.088, 0.088, 0.018, 0.011], [17.0, 9.0, 9.0, 9.0, 9.0, 2.2, 1.1]),
}

# dc limits in mA per um of width and mA per cut for 11 years at 105 C, same document, section 2.15.
# a line narrower than 0.36 um (Metal1) or 0.3 um (Metal2 to Metal5) keeps the narrow line's fixed limit.
LINE_MA = [1.0, 2.0, 2.0, 2.0, 2.0, 15.0, 16.0]
NARROW_MA = [0.36, 0.6, 0.6, 0.6, 0.6, 0.0, 0.0]
CUT_MA = [0.3, 0.4, 0.4, 0.4, 0.4, 1.4, 10.0]

# cut size, cut space and metal enclosure below and above, Via1 to TopVia2, as the layout script draws them;
# Via1 to Via4 keep 0.29 um apart, because arrays over 3 x 3 cuts need it (V1.b1 to V4.b1)
VIA_RULES = [
    (0.19, 0.29, 0.05, 0.05),
    (0.19, 0.29, 0.05, 0.05),
    (0.19, 0.29, 0.05, 0.05),
    (0.19, 0.29, 0.05, 0.05),
    (0.42, 0.42, 0.1, 0.42),
    (0.9, 1.06, 0.5, 0.5),
]

Bus = namedtuple("Bus", "ohm load branch")
Strip = namedtuple("Strip", "level length width")
Vias = namedtuple("Vias", "level cuts")


def group(nodes):
    return list(nodes) if isinstance(nodes, (set, frozenset, list)) else [nodes]


def grid(lines, step):
    """Sorted lines through every given line, none further apart than step."""
    lines = np.unique(np.round(lines, 4))
    out = [lines[0]]
    for low, high in zip(lines[:-1], lines[1:]):
        out += list(np.linspace(low, high, int(np.ceil((high - low) / step)) + 1)[1:])
    return np.array(out)


def cut_centres(low, high, size, space):
    """Centres of the cuts that the layout script's fill_cuts places between low and high."""
    pitch = size + space
    count = max(1, int((high - low - size) // pitch) + 1)
    start = low + (high - low - (count - 1) * pitch) / 2
    return [round(start + k * pitch, 4) for k in range(count)]


class Network:
    """Resistors between nodes. A node is any hashable value, and a list or set of nodes is a group."""

    def __init__(self, corner="high"):
        self.sheet, self.cut = KIT[corner]
        self.nodes = {}
        self.branches = []
        self.plates = {}

    def resistor(self, a, b, ohm, limit=None, tag="resistor"):
        if not 0 < ohm < np.inf:
            raise ValueError(f"resistor {a} to {b} of {ohm} ohm")
        ends = [self.nodes.setdefault(node, len(self.nodes)) for node in (a, b)]
        self.branches.append((*ends, ohm, limit, tag))

    def strip(self, level, width, nodes, positions, tag=None):
        """Metal along a line through nodes at positions in um, one segment between neighbours."""
        limit = max(LINE_MA[level - 1] * width, NARROW_MA[level - 1])
        for a, b, start, end in zip(nodes[:-1], nodes[1:], positions[:-1], positions[1:]):
            self.resistor(a, b, self.sheet[level - 1] * (end - start) / width, limit, tag or METAL_NAMES[level - 1])

    def line(self, level, length, width, a, b, segments=1):
        nodes = [a] + [(a, b, k) for k in range(1, segments)] + [b]
        self.strip(level, width, nodes, np.linspace(0.0, length, segments + 1))
        return nodes

    def vias(self, level, a, b, cuts=1, tag=None):
        self.resistor(a, b, self.cut[level] / cuts, CUT_MA[level] * cuts, tag or CUT_NAMES[level])

    def plate(self, level, name, rects, xs=(), ys=(), step=0.5, tag=None):
        """Metal of rectangles (x0, y0, x1, y1) meshed on lines through their edges, xs and ys, each cell
        giving half of itself to each of its four edges. Nodes are (name, x, y)."""
        xs = grid([r[0] for r in rects] + [r[2] for r in rects] + list(xs), step)
        ys = grid([r[1] for r in rects] + [r[3] for r in rects] + list(ys), step)
        sheet, tag, nodes = self.sheet[level - 1], tag or METAL_NAMES[level - 1], set()
        for x0, x1 in zip(xs[:-1], xs[1:]):
            for y0, y1 in zip(ys[:-1], ys[1:]):
                x, y = (x0 + x1) / 2, (y0 + y1) / 2
                if not any(r[0] < x < r[2] and r[1] < y < r[3] for r in rects):
                    continue
                edges = [((x0, y0), (x1, y0)), ((x0, y1), (x1, y1)), ((x0, y0), (x0, y1)), ((x1, y0), (x1, y1))]
                for a, b in edges:
                    length = b[0] - a[0] + b[1] - a[1]
                    across = (y1 - y0 if a[1] == b[1] else x1 - x0) / 2
                    self.resistor((name, *a), (name, *b), sheet * length / across, LINE_MA[level - 1] * across, tag)
                    nodes |= {(name, *a), (name, *b)}
        self.plates[name] = {(round(node[1], 4), round(node[2], 4)): node for node in nodes}

    def at(self, name, x, y):
        """The node of plate name at (x, y), which must lie on one of the plate's mesh lines."""
        node = self.plates[name].get((round(x, 4), round(y, 4)))
        if node is None:
            raise ValueError(f"no metal of plate {name} at ({x}, {y})")
        return node

    def solve(self, currents, ground, short=frozenset()):
        """Node voltages with currents (node: A) injected, ground at 0 V and the short group tied together."""
        ground, short = group(ground), group(short)
        if not ground or set(ground) & set(short):
            raise ValueError(f"ground {ground} is empty or shorted to {short}")
        label = np.arange(len(self.nodes))
        for members in (ground, short):
            if members:
                label[[self.nodes[node] for node in members]] = self.nodes[members[0]]
        _, label = np.unique(label, return_inverse=True)
        a, b, ohm, _, _ = zip(*self.branches)
        a, b, conductance = label[list(a)], label[list(b)], 1 / np.array(ohm)
        size, earth = label.max() + 1, label[self.nodes[ground[0]]]
        matrix = coo_matrix((np.r_[conductance, conductance, -conductance, -conductance],
                             (np.r_[a, b, a, b], np.r_[a, b, b, a])), shape=(size, size)).tocsr()

        # a node cut off from the ground would leave the matrix singular
        count, part = connected_components(matrix, directed=False)
        if count > 1:
            lost = [node for node, k in self.nodes.items() if part[label[k]] != part[earth]]
            raise ValueError(f"network falls into {count} parts, cut off from the ground: {lost[:4]}")

        injected = np.zeros(size)
        for node, amps in currents.items():
            injected[label[self.nodes[node]]] += amps
        free = np.arange(size) != earth
        volts = np.zeros(size)
        volts[free] = spsolve(matrix[free][:, free].tocsc(), injected[free])
        return {node: volts[label[k]] for node, k in self.nodes.items()}

    def resistance(self, a, b):
        """Ohm between the groups a and b, each shorted."""
        first = group(a)[0]
        return self.solve({first: 1.0}, b, a)[first]

    def worst(self, volts):
        """Largest ratio of a branch's dc current to its limit, with the branch's tag."""
        by_index = {k: volts[node] for node, k in self.nodes.items()}
        return max((abs(by_index[a] - by_index[b]) / ohm * 1e3 / limit, tag)
                   for a, b, ohm, limit, tag in self.branches if limit)


def route(parts, current, corner="high"):
    """A chain of Strip, Vias and plain resistances in ohm, end to end, carrying current in A."""
    net = Network(corner)
    for k, part in enumerate(parts):
        if isinstance(part, Strip):
            net.line(part.level, part.length, part.width, k, k + 1)
        elif isinstance(part, Vias):
            net.vias(part.level, k, k + 1, part.cuts)
        else:
            net.resistor(k, k + 1, part)
    volts = net.solve({0: current}, len(parts))
    return Bus(volts[0] / current, *net.worst(volts))


def source_network(row, stripes, first_column, topvia, topmetal, port, fingers=50, pitch=0.51, port_level=4,
                   current=5e-3, corner="high", rules=VIA_RULES, step=0.5):
    """The source bus of a multi-finger row pair, the current injected at each source column, and the
    port's metal as the node "port".

    Each of stripes (y0, y1) runs over row (x0, x1) on Metal2 to Metal5 with via arrays between the
    levels and covers one row of fingers, whose columns start at first_column and step by pitch, the
    source on the even ones. topvia holds the x span of each stripe's TopVia1 array, topmetal the
    TopMetal1 rectangles (x0, y0, x1, y1) of the trunk and anything joined to it, and port the box of
    the stack from port_level to TopMetal1 whose lowest metal is the port.
    """
    net = Network(corner)
    sources = [round(first_column + pitch * k, 4) for k in range(0, fingers + 1, 2)]
    share = current / (fingers * len(stripes))
    currents, landings = {}, []

    # stripes and their via columns
    for stripe, ((low, high), (left, right)) in enumerate(zip(stripes, topvia, strict=True)):
        if left < row[0] or right > row[1]:
            raise ValueError(f"TopVia1 span {left} to {right} runs off the row {row}")
        arrays = []
        for level in (2, 3, 4):
            size, space, below, above = rules[level - 1]
            inset = max(below, above)
            arrays.append((level, cut_centres(row[0] + inset, row[1] - inset, size, space),
                           len(cut_centres(low + inset, high - inset, size, space))))
        size, space, below, above = rules[4]
        inset = max(below, above)
        tops = cut_centres(left, right, size, space)
        positions = sorted(set([row[0], row[1]] + sources + tops + [x for _, xs, _ in arrays for x in xs]))
        for level in (2, 3, 4, 5):
            net.strip(level, high - low, [(stripe, level, x) for x in positions], positions,
                      f"{METAL_NAMES[level - 1]} stripe")
        for level, xs, rows in arrays:
            for x in xs:
                net.vias(level, (stripe, level, x), (stripe, level + 1, x), rows)
        ys = cut_centres(low + inset, high - inset, size, space)
        landings += [((stripe, 5, x), x, y) for x in tops for y in ys]

        # one column of via1 on each source finger
        size, space, below, above = rules[0]
        inset = max(below, above)
        rows = len(cut_centres(low + inset, high - inset, size, space))
        for k, x in enumerate(sources):
            net.vias(1, ("source", stripe, k), (stripe, 2, x), rows)
            neighbours = (2 * k > 0) + (2 * k < fingers)
            currents[("source", stripe, k)] = share * neighbours

    # port stack, cut by cut from topmetal1 down to the port's own metal
    left, bottom, right, top = port
    cuts = {}
    for level in range(port_level, 6):
        size, space, below, above = rules[level - 1]
        inset = max(below, above)
        cuts[level] = [(x, y) for x in cut_centres(left + inset, right - inset, size, space)
                       for y in cut_centres(bottom + inset, top - inset, size, space)]
    marks = [xy for points in cuts.values() for xy in points]
    net.plate(6, "topmetal", list(topmetal) + [port], [x for _, x, _ in landings] + [x for x, _ in marks],
              [y for _, _, y in landings] + [y for _, y in marks], step)
    for level in range(port_level + 1, 6):
        net.plate(level, ("stack", level), [port], [x for x, _ in marks], [y for _, y in marks], step,
                  f"{METAL_NAMES[level - 1]} port")
    for node, x, y in landings:
        net.vias(5, node, net.at("topmetal", x, y))
    for level, points in cuts.items():
        above = "topmetal" if level == 5 else ("stack", level + 1)
        for x, y in points:
            below = "port" if level == port_level else net.at(("stack", level), x, y)
            net.vias(level, below, net.at(above, x, y), tag=f"{CUT_NAMES[level]} port")
    return net, currents


def source_bus(**geometry):
    """Ohm from the source fingers to the port, as the fingers' mean rise over the port per amp with
    every finger carrying an equal share, and the worst branch's load against its dc limit. The
    arguments are those of source_network."""
    net, currents = source_network(**geometry)
    volts = net.solve(currents, "port")
    total = sum(currents.values())
    return Bus(sum(amps * volts[node] for node, amps in currents.items()) / total ** 2, *net.worst(volts))

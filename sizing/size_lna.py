#!/usr/bin/env python3
"""Size the Rapello input stage and tank from the gm/ID tables of sizing/gmid.sp.

Usage: size_lna.py TABLE_FOLDER [ESTIMATE_JSON]

The estimate is a nodal analysis of the small-signal network at the typical
operating point: the devices with their gds, gmb and capacitances, the lossy
spirals, the DC block, the pad, the tank and its tap, and the 50 ohm ports.
The cascode is split into M2a and M2b to the drain and M2c to vdd, each on a
gate of its own; the script picks M2a's share of the 50 fingers for a gain
step nearest the middle of its 10 to 14 dB row, and carries the off device's
junction and overlap capacitances in each mode.
A second estimate at the same sizes adds the gate resistance of M1 and M2
that the layout estimates from the drawn gate contacts. The match is found
without it, and the figures that are compared with the bench are those
without it, because the simulated transistors carry none of it.
"""

import json
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "layout"), str(ROOT)]
from gate import gate_resistance  # noqa: E402
from rapello.blocks import instance_value  # noqa: E402

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
DEVICE_TEMPERATURE = 300.15
FREQUENCY = 3e9
SPIRAL_Q = 4.5
SOURCE_RESISTANCE = 50.0
MIM_DENSITY = 1.5e-15 / 1e-12
MIM_EDGE = 40e-18 / 1e-6

# the nmos table is one drawn 5 um finger (sizing/gmid.sp)
TABLE_FINGERS = 1


def mim(width, length):
    """cap_cmim at tt: plate area and edge."""
    return width * length * MIM_DENSITY + 2 * (width + length) * MIM_EDGE


design = {
    "drain_current": 5e-3,
    "m1_fingers": 100,
    "m2_fingers": 50,                    # on in each mode: m2a and m2b, or m2a and m2c
    "gain_step": 12.0,
    "finger_width": 5e-6,
    "finger_length": 0.13e-6,
    "gate_contacts": 1,                  # drawn gates: one contact a finger, at one end of its poly
    "gate_ends": 1,
    "m1_vds": 0.27,                      # the cascode gate's bias leaves 0.27 V on M1 at tt
    "supply": 1.2,
    "feed_resistance": 14.75,
    "gate_feed_resistance": 7.5e3,
    "dc_block": 4 * mim(41e-6, 41e-6),
    "cas_bypass": 2 * mim(41e-6, 41e-6) + mim(45e-6, 45e-6),   # stage bypass and the bias's filter cap
    "switched_bypass": 3 * mim(41e-6, 41e-6),                   # cas_gain and cas_dump each
    "pad": 100e-15,
    "mixer": 150e-15,
    "lout": 3.0e-9,
    "ls": 0.59e-9,
    "tap": mim(20e-6, 20e-6),
    "feed_filter": 14 * mim(70e-6, 70e-6),
    "detector_load": 23e-15,
    "wire_out": 15e-15,
}

# wiring of the drawn core, summed by net pair from its extraction at tt
# (signoff extract signoff/lna_core.toml lna_core); the quiet bias nets count as ground,
# and cas_gate is a node of its own, since M2's gate-drain capacitance drives it
WIRING = [
    ("in", "0", 13.2e-15),
    ("in", "gate", 17.2e-15),
    ("in", "cas_gain", 7.2e-15),
    ("gate", "0", 156.9e-15),
    ("gate", "src", 19.5e-15),
    ("gate", "cascode", 7.7e-15),
    ("gate", "cas_gain", 3.4e-15),
    ("gate", "cas_dump", 1.8e-15),
    ("src", "0", 32.1e-15),
    ("src", "cascode", 68.4e-15),
    ("cascode", "0", 21.9e-15),
    ("cascode", "cas_gate", 11.6e-15),
    ("cascode", "cas_gain", 4.4e-15),
    ("cascode", "cas_dump", 3.5e-15),
    ("cascode", "drain", 16.3e-15),
    ("drain", "0", 28.4e-15),
    ("drain", "cas_gain", 1.0e-15),
    ("cas_gate", "0", 80.5e-15),
    ("cas_gate", "cas_gain", 27.3e-15),
    ("cas_gate", "cas_dump", 11.4e-15),
    ("cas_gain", "0", 55.0e-15),
    ("cas_gain", "cas_dump", 58.7e-15),
    ("cas_dump", "0", 69.8e-15),
]

NMOS_COLUMNS = ["vgs", "ids", "gm", "gds", "gmb", "cgs", "cgd", "cgb", "cdd",
                "cgsol", "cgdol", "cjs", "cjd", "sid", "vdss", "vth", "vgs_node", "vds"]


def spiral_resistance(inductance, frequency=FREQUENCY):
    return 2 * np.pi * frequency * inductance / SPIRAL_Q


def read_table(path, columns):
    """wrdata with wr_singlescale and wr_vecnames: one header line, then one row a point."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(columns):
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {len(columns)}")
        rows.append([float(word) for word in words])
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(columns)}


class DeviceTable:
    """Per-finger-group parameters of one device type, on a (vds, vgs) grid."""

    def __init__(self, columns):
        self.vds_grid = np.unique(np.round(np.abs(columns["vds"]), 6))
        self.vgs_grid = np.unique(np.round(np.abs(columns["vgs"]), 6))
        shape = (len(self.vds_grid), len(self.vgs_grid))
        order = np.lexsort((np.abs(columns["vgs"]), np.abs(columns["vds"])))
        self.values = {name: np.abs(values[order]).reshape(shape) for name, values in columns.items()}

    def at(self, vds, current):
        """Parameters of the table device carrying `current` at `vds`, interpolated in vds then vgs."""
        index = np.clip(np.searchsorted(self.vds_grid, vds) - 1, 0, len(self.vds_grid) - 2)
        weight = (vds - self.vds_grid[index]) / (self.vds_grid[index + 1] - self.vds_grid[index])
        row = {name: (1 - weight) * grid[index] + weight * grid[index + 1] for name, grid in self.values.items()}
        if not row["ids"][0] < current < row["ids"][-1]:
            raise ValueError(f"{current:.3g} A is outside the table at vds {vds} V")
        vgs = np.interp(np.log(current), np.log(row["ids"]), self.vgs_grid)
        point = {name: float(np.interp(vgs, self.vgs_grid, grid)) for name, grid in row.items()}
        point["vgs"] = float(vgs)
        return point


def scaled(point, factor):
    scaled_point = dict(point)
    for name in ("ids", "gm", "gds", "gmb", "cgs", "cgd", "cgb", "cdd", "cgsol", "cgdol", "cjs", "cjd", "sid"):
        scaled_point[name] = point[name] * factor
    return scaled_point


class Network:
    """Admittance matrix of a linear network, ground is node 0, with its noise current sources."""

    def __init__(self, nodes):
        self.index = {name: number for number, name in enumerate(nodes)}
        self.matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
        self.noise = []

    def admittance(self, a, b, value, temperature=None):
        for node, sign in ((a, 1), (b, -1)):
            if node != "0":
                self.matrix[self.index[node], self.index[node]] += value
        if a != "0" and b != "0":
            self.matrix[self.index[a], self.index[b]] -= value
            self.matrix[self.index[b], self.index[a]] -= value
        if temperature is not None:
            self.noise.append((a, b, 4 * BOLTZMANN * temperature * value.real))

    def transconductance(self, out_plus, out_minus, in_plus, in_minus, value):
        """Current `value * (v(in_plus) - v(in_minus))` flows from out_plus through the source to out_minus."""
        for out_node, out_sign in ((out_plus, 1), (out_minus, -1)):
            for in_node, in_sign in ((in_plus, 1), (in_minus, -1)):
                if out_node != "0" and in_node != "0":
                    self.matrix[self.index[out_node], self.index[in_node]] += out_sign * in_sign * value

    def current_noise(self, a, b, density):
        self.noise.append((a, b, density))


def gate_resistances(split):
    """Gate resistance of M1, M2a, M2b and M2c in ohm, from the drawn gate contacts."""
    fingers = {"m1": design["m1_fingers"], "m2a": split, "m2b": design["m2_fingers"] - split,
               "m2c": design["m2_fingers"] - split}
    return {name: gate_resistance(count, design["finger_width"] * 1e6, design["finger_length"] * 1e6,
                                  design["gate_contacts"], design["gate_ends"])
            for name, count in fingers.items()}


def off(device):
    """An off device: its junctions and overlaps only."""
    return {name: (device[name] if name in ("cjs", "cjd", "cgsol", "cgdol") else 0.0) for name in device}


def cascodes(m2, split, mode):
    """(name, device, gate net, drain net) of M2a, M2b and M2c in this mode, m2 being one finger."""
    rest = design["m2_fingers"] - split
    gain, dump = (scaled(m2, rest), off(scaled(m2, rest))) if mode == "normal" else (off(scaled(m2, rest)), scaled(m2, rest))
    return [("m2a", scaled(m2, split), "cas_gate", "drain"), ("m2b", gain, "cas_gain", "drain"),
            ("m2c", dump, "cas_dump", "0")]


def build(sizes, m1, m2, frequency, gate_ohm=None, mode="normal", split=None):
    omega = 2 * np.pi * frequency
    split = design["m2a_fingers"] if split is None else split
    gate_ohm = gate_ohm or {}
    devices = [("m1", m1, "gate", "src", "cascode")]
    devices += [(name, device, gate, "cascode", drain) for name, device, gate, drain in cascodes(m2, split, mode)]
    nodes = ["rf_in", "in", "gate", "src", "cascode", "drain", "rf_out", "feed", "cas_gate", "cas_gain", "cas_dump"]
    nodes += [f"{name}_inner" for name, *_ in devices if gate_ohm.get(name, 0) > 0]
    net = Network(nodes)
    hot = DEVICE_TEMPERATURE

    def spiral(a, b, inductance):
        net.admittance(a, b, 1 / (spiral_resistance(inductance) + 1j * omega * inductance), hot)

    def capacitor(a, b, value):
        net.admittance(a, b, 1j * omega * value)

    capacitor("rf_in", "0", design["pad"])
    spiral("rf_in", "in", sizes["lg"])
    capacitor("in", "gate", design["dc_block"])
    net.admittance("gate", "0", 1 / design["gate_feed_resistance"], hot)
    spiral("src", "0", sizes["ls"])

    capacitor("cas_gate", "0", design["cas_bypass"])
    capacitor("cas_gain", "0", design["switched_bypass"])
    capacitor("cas_dump", "0", design["switched_bypass"])

    # the gate resistance sits between the gate's wiring and the device's own capacitances
    for name, device, gate, source, drain in devices:
        resistance = gate_ohm.get(name, 0)
        if resistance > 0:
            net.admittance(gate, f"{name}_inner", 1 / resistance, hot)
            gate = f"{name}_inner"
        net.transconductance(drain, source, gate, source, device["gm"])
        net.transconductance(drain, source, "0", source, device["gmb"])
        net.admittance(drain, source, device["gds"])
        capacitor(gate, source, device["cgs"] + device["cgsol"])
        capacitor(gate, drain, device["cgd"] + device["cgdol"])
        capacitor(gate, "0", device["cgb"])
        capacitor(drain, "0", device["cjd"])
        capacitor(source, "0", device["cjs"])
        net.current_noise(drain, source, device["sid"])

    capacitor("drain", "0", design["detector_load"] + sizes["tune"])
    for a, b, value in WIRING:
        capacitor(a, b, value)
    spiral("feed", "drain", design["lout"])
    capacitor("feed", "0", design["feed_filter"])
    net.admittance("feed", "0", 1 / design["feed_resistance"], hot)
    capacitor("drain", "rf_out", design["tap"])
    capacitor("rf_out", "0", design["mixer"] + design["wire_out"])
    return net


def two_port(net):
    ports = [net.index["rf_in"], net.index["rf_out"]]
    inner = [number for number in range(len(net.matrix)) if number not in ports]
    y = net.matrix
    reduced = y[np.ix_(ports, ports)] - y[np.ix_(ports, inner)] @ np.linalg.solve(y[np.ix_(inner, inner)], y[np.ix_(inner, ports)])
    identity = np.eye(2)
    return (identity - SOURCE_RESISTANCE * reduced) @ np.linalg.inv(identity + SOURCE_RESISTANCE * reduced)


def noise_figure(net):
    """Two-port noise figure with a 290 K source and a noiseless load, induced gate noise left out."""
    terminated = net.matrix.copy()
    source, load = net.index["rf_in"], net.index["rf_out"]
    terminated[source, source] += 1 / SOURCE_RESISTANCE
    terminated[load, load] += 1 / SOURCE_RESISTANCE
    impedance = np.linalg.inv(terminated)

    def output_power(a, b, density):
        transfer = (impedance[load, net.index[a]] if a != "0" else 0) - (impedance[load, net.index[b]] if b != "0" else 0)
        return density * abs(transfer) ** 2

    from_source = output_power("rf_in", "0", 4 * BOLTZMANN * REFERENCE_TEMPERATURE / SOURCE_RESISTANCE)
    total = from_source + sum(output_power(*source_entry) for source_entry in net.noise)
    return 10 * np.log10(total / from_source)


def figures(sizes, m1, m2, frequency=FREQUENCY, gate_ohm=None, mode="normal", split=None):
    net = build(sizes, m1, m2, frequency, gate_ohm, mode, split)
    s = two_port(net)
    return {
        "s11": s[0, 0],
        "s21": s[1, 0],
        "s21_db": 20 * np.log10(abs(s[1, 0])),
        "s11_db": 20 * np.log10(abs(s[0, 0])),
        "zin": SOURCE_RESISTANCE * (1 + s[0, 0]) / (1 - s[0, 0]),
        "nf_db": noise_figure(net),
    }


def operating_points(nmos):
    unit_current = design["drain_current"] / (design["m1_fingers"] / TABLE_FINGERS)
    m1 = scaled(nmos.at(design["m1_vds"], unit_current), design["m1_fingers"] / TABLE_FINGERS)
    drain = design["supply"] - design["drain_current"] * (design["feed_resistance"] + spiral_resistance(design["lout"]))
    m2_vds = drain - design["m1_vds"]
    unit_current = design["drain_current"] / (design["m2_fingers"] / TABLE_FINGERS)
    m2 = scaled(nmos.at(m2_vds, unit_current), 1 / TABLE_FINGERS)
    return m1, m2, drain


def choose_split(sizes, m1, m2):
    """M2a's fingers for the gain step nearest design["gain_step"], with each step estimated."""
    steps = {split: figures(sizes, m1, m2, split=split)["s21_db"] - figures(sizes, m1, m2, mode="low", split=split)["s21_db"]
             for split in range(6, 25)}
    return min(steps, key=lambda split: abs(steps[split] - design["gain_step"]))


def frequency_of_least(value, points=101):
    """Frequency from 2.5 to 3.5 GHz where value(frequency) is least, and that value.

    A grid finds the dip and Brent's method closes in within one step of it, so the
    result moves smoothly with the sizes rather than in grid steps.
    """
    grid = np.linspace(2.5e9, 3.5e9, points)
    k = int(np.argmin([value(frequency) for frequency in grid]))
    step = grid[1] - grid[0]
    best = optimize.minimize_scalar(value, bounds=(max(grid[0], grid[k] - step), min(grid[-1], grid[k] + step)),
                                    method="bounded", options={"xatol": 1e5})
    return best.x, best.fun


def match(m1, m2):
    """Lg for the S11 minimum at 3 GHz with Ls held, then the tuning capacitance for the S21 peak there, three rounds.

    Ls stays at the first cut's 0.59 nH, because its series loss sets the reference's source rppd
    and the wiring of the drawn core would otherwise pull it to over 1 nH at the cost of 2 dB of S21.
    """
    sizes = {"lg": 3.3e-9, "ls": design["ls"], "tune": 0.1e-12}
    for _ in range(3):
        def centring(lg_nh):
            trial = dict(sizes, lg=lg_nh * 1e-9)
            frequency, reflection = frequency_of_least(lambda f: abs(figures(trial, m1, m2, f)["s11"]))
            return (frequency - FREQUENCY) ** 2 + 1e12 * reflection ** 2

        best = optimize.minimize_scalar(centring, bounds=(2.0, 5.0), method="bounded", options={"xatol": 1e-3, "maxiter": 80})
        sizes["lg"] = best.x * 1e-9

        def detuning(tune_pf):
            trial = dict(sizes, tune=tune_pf * 1e-12)
            frequency, _ = frequency_of_least(lambda f: -figures(trial, m1, m2, f)["s21_db"])
            return (frequency - FREQUENCY) ** 2

        tune = optimize.minimize_scalar(detuning, bounds=(0.0, 0.6), method="bounded", options={"xatol": 1e-3, "maxiter": 60})
        sizes["tune"] = tune.x * 1e-12
    return sizes


def square_side(capacitance):
    """Side of the square cap_cmim whose plate and edge give this capacitance."""
    return (-4 * MIM_EDGE + np.sqrt(16 * MIM_EDGE ** 2 + 4 * MIM_DENSITY * capacitance)) / (2 * MIM_DENSITY) * 1e6


def check_stage(split):
    """The cascode devices of circuits/lna_stage.sp against the split."""
    path = ROOT / "circuits" / "lna_stage.sp"
    rest = design["m2_fingers"] - split
    problems = []
    for name, fingers in (("xm2a", split), ("xm2b", rest), ("xm2c", rest)):
        width = instance_value(path, name, "w")
        count = instance_value(path, name, "ng")
        if abs(width - fingers * design["finger_width"]) > 1e-9 or count != fingers:
            problems.append(f"{name} w={width * 1e6:g}u ng={count:g}, sized ng={fingers}")
    return problems


def main(arguments):
    if len(arguments) not in (1, 2):
        sys.exit(__doc__)
    folder = Path(arguments[0])
    nmos = DeviceTable(read_table(folder / "nmos.dat", NMOS_COLUMNS))
    m1, m2, drain = operating_points(nmos)

    # the split is chosen at the match and the match redone with it, so both follow each other
    design["m2a_fingers"] = 12
    for _ in range(2):
        sizes = match(m1, m2)
        design["m2a_fingers"] = choose_split(sizes, m1, m2)
    sizes = match(m1, m2)
    estimate = figures(sizes, m1, m2)
    low = figures(sizes, m1, m2, mode="low")
    gates = gate_resistances(design["m2a_fingers"])
    gated = figures(sizes, m1, m2, gate_ohm=gates)
    netlist_problems = check_stage(design["m2a_fingers"])
    split = design["m2a_fingers"]
    rest = design["m2_fingers"] - split

    rows = [
        ("m1", f"w={design['m1_fingers'] * design['finger_width'] * 1e6:.0f}u l=0.13u ng={design['m1_fingers']}"),
        ("m1 vgs, gm/id", f"{m1['vgs']:.3f} V, {m1['gm'] / m1['ids']:.1f} /V"),
        ("m1 gm, gds", f"{m1['gm'] * 1e3:.1f} mS, {m1['gds'] * 1e3:.2f} mS"),
        ("m1 cgs + cgd", f"{(m1['cgs'] + m1['cgsol']) * 1e15:.0f} + {(m1['cgd'] + m1['cgdol']) * 1e15:.0f} fF"),
        ("m1 ft", f"{m1['gm'] / (2 * np.pi * (m1['cgs'] + m1['cgsol'] + m1['cgd'] + m1['cgdol'] + m1['cgb'])) / 1e9:.1f} GHz"),
        ("m1, m2a, m2b, m2c gate", ", ".join(f"{gates[name]:.3f}" for name in ("m1", "m2a", "m2b", "m2c")) + " ohm"),
        ("m2a", f"w={split * design['finger_width'] * 1e6:.0f}u l=0.13u ng={split}"),
        ("m2b, m2c", f"w={rest * design['finger_width'] * 1e6:.0f}u l=0.13u ng={rest} each"),
        ("m2 vgs, gm, gds", f"{m2['vgs']:.3f} V, {m2['gm'] * design['m2_fingers'] * 1e3:.1f} mS, "
                            f"{m2['gds'] * design['m2_fingers'] * 1e3:.2f} mS on 50 fingers"),
        ("drain dc", f"{drain:.3f} V"),
        ("lg", f"{sizes['lg'] * 1e9:.3f} nH, {spiral_resistance(sizes['lg']):.2f} ohm"),
        ("ls", f"{sizes['ls'] * 1e9:.3f} nH, {spiral_resistance(sizes['ls']):.2f} ohm"),
        ("tuning cap", f"{sizes['tune'] * 1e15:.0f} fF, cap_cmim {square_side(sizes['tune']):.1f} um square"),
        ("zin at 3 GHz", f"{estimate['zin'].real:.1f} {estimate['zin'].imag:+.1f}j ohm"),
        ("s11 at 3 GHz", f"{estimate['s11_db']:.1f} dB"),
        ("s21 at 3 GHz", f"{estimate['s21_db']:.2f} dB"),
        ("nf at 3 GHz", f"{estimate['nf_db']:.2f} dB"),
        ("low gain s21, s11", f"{low['s21_db']:.2f} dB, {low['s11_db']:.1f} dB"),
        ("gain step", f"{estimate['s21_db'] - low['s21_db']:.2f} dB, {20 * np.log10(design['m2_fingers'] / split):.2f} dB "
                      "by finger ratio"),
        ("zin, with rg", f"{gated['zin'].real:.1f} {gated['zin'].imag:+.1f}j ohm"),
        ("s11, with rg", f"{gated['s11_db']:.1f} dB"),
        ("s21, with rg", f"{gated['s21_db']:.2f} dB ({gated['s21_db'] - estimate['s21_db']:+.3f} dB)"),
        ("nf, with rg", f"{gated['nf_db']:.2f} dB ({gated['nf_db'] - estimate['nf_db']:+.3f} dB)"),
    ]
    for name, value in rows:
        print(f"{name:24s}{value}")

    if len(arguments) == 2:
        result = {"generator": "sizing/size_lna.py", "corner": "tt",
                  "lg_nh": sizes["lg"] * 1e9, "ls_nh": sizes["ls"] * 1e9, "tune_ff": sizes["tune"] * 1e15,
                  "s21_db": estimate["s21_db"], "s11_db": estimate["s11_db"], "nf_db": estimate["nf_db"],
                  "zin_real": estimate["zin"].real, "zin_imag": estimate["zin"].imag,
                  "m1_gm": m1["gm"], "m1_gds": m1["gds"],
                  "m2_gm": m2["gm"] * design["m2_fingers"], "m2_gds": m2["gds"] * design["m2_fingers"],
                  "m2a_fingers": split, "low_s21_db": low["s21_db"], "low_s11_db": low["s11_db"],
                  "gain_step_db": estimate["s21_db"] - low["s21_db"],
                  "gate_ohm": gates,
                  "s21_rg_db": gated["s21_db"], "s11_rg_db": gated["s11_db"], "nf_rg_db": gated["nf_db"],
                  "zin_rg_real": gated["zin"].real, "zin_rg_imag": gated["zin"].imag}
        Path(arguments[1]).write_text(json.dumps(result, indent=1) + "\n")
    if netlist_problems:
        sys.exit("size_lna.py: circuits/lna_stage.sp differs from the sizing: " + "; ".join(netlist_problems))


if __name__ == "__main__":
    main(sys.argv[1:])

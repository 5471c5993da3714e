#!/usr/bin/env python3
"""Size the mirrors of lna_bias from the gm/ID tables of sizing/gmid.sp and the kit's matching data.

Usage: size_bias.py TABLE_FOLDER NETLIST [ESTIMATE_JSON]

Every mirror device gets its fingers from its current and the per-finger current
of its row, and the table gives its gm/ID, overdrive and saturation voltage there.
The spread of M1's current is a Pelgrom sum over the devices that set it, printed
per contributor twice: as the drawn core is extracted (every finger its own length
and width draw) and as the schematic is simulated (one draw per instance).
The script stops with an error where the netlist's sizes differ from its own.
"""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from size_lna import NMOS_COLUMNS, DeviceTable, design, read_table, spiral_resistance

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rapello.blocks import instance_value  # noqa: E402

KIT_MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/models"
LENGTH_STEP = 2e-9          # the long copies of sizing/gmid.sp

MIRROR_COLUMNS = ["vgs", "ids", "gm", "gds", "vdss", "vth", "ids_long", "vgs_node", "vds"]
NMOS_LONG_COLUMNS = ["vgs", "ids_long", "vgs_node", "vds"]

bias = {
    "iref": 100e-6,
    "reference_ratio": 5,
    "reference_units": 20,
    "cascode_units": 2,
    "cascode_fingers": 5,
    "loop_current": 40e-6,
    "mirror_gain": 2,                   # xn_mirror over xin
    # as the bias testbench reads them at tt on the extracted core
    "mirror_leg": 201.15e-6,            # xn_mirror, 0.6% over 2 x iref
    "m1_ratio": 5.043,                  # m1 over the reference, beside the drain-offset estimate below
    # ref_top and every pmos copy's drain sit one xshift_res drop below vdd
    "pmos_vds_typical": 0.34,           # at tt, 1.2 V
    "pmos_vds_low": 0.25,               # at 1.08 V
    "pmos_vdsat_margin": 0.03,
    "pmos_finger_current": 10e-6,       # xp_det's 10 uA in one finger sets the row
    "pmos_finger_width": 5e-6,
    "pmos_length": 1e-6,
    "cascode_length": 0.5e-6,
    "cascode_finger_current": 20e-6,    # xloop's density
    "sink_finger_current": 20e-6,
    "sink_finger_width": 4e-6,
    "sink_length": 2e-6,
    "sink_vds": 0.2,                    # one xin_res drop
}


def kit_matching():
    """Pelgrom and per-instance terms of sg13_lv_nmos and sg13_lv_pmos."""
    text = (KIT_MODELS / "sg13g2_moslv_mismatch.lib").read_text()
    values = dict(re.findall(r"\.param\s+sg13g2_(lv_\w+?_mm)\s*=\s*([-\d.e+]+)", text))
    matching = {}
    for kind in ("nmos", "pmos"):
        matching[kind] = {term: float(values[f"lv_{kind}_{term}_mm"]) for term in ("delvto", "factuo", "dw", "dl")}
    return matching


def kit_rppd():
    """Sheet, end and width terms of rppd at res_typ, and its rsh mismatch."""
    model = (KIT_MODELS / "resistors_mod.lib").read_text()
    body = model[model.index(".subckt rppd"):model.index(".ends rppd")]
    corners = (KIT_MODELS / "cornerRES.lib").read_text()
    typical = corners[corners.index(".LIB res_typ"):]
    return {
        "rsh": float(re.search(r"rsh_rppd\s*=\s*([-\d.e+]+)", typical).group(1)),
        "rzspec": float(re.search(r"rzspec=([-\d.e+]+)", body).group(1)),
        "width_offset": float(re.search(r"weff=w\+([-\d.e+]+)", body).group(1)),
        "mismatch_pct": float(re.search(r"smm_rsh=([-\d.e+]+)", body).group(1)),
    }


def rppd_resistance(kit, width, length):
    return kit["rsh"] * length / (width + kit["width_offset"]) + 2 * kit["rzspec"] / width


class Table(DeviceTable):
    def __init__(self, columns, length=None, long_columns=None):
        if long_columns is not None:
            columns = dict(columns, ids_long=long_columns["ids_long"])
        super().__init__(columns)
        self.length = length

    def point(self, vds, current):
        point = self.at(vds, current)
        point["gm_id"] = point["gm"] / point["ids"]
        point["overdrive"] = point["vgs"] - point["vth"]
        if "ids_long" in point:
            point["length_sensitivity"] = (point["ids_long"] / point["ids"] - 1) / (LENGTH_STEP / self.length)
        return point


def device_spread(kit, point, width, length, instances, fingers, drawn):
    """Relative current spread of one device at fixed gate voltage, by term.

    The threshold and mobility terms fall with the whole gate area; the length and
    width draws come once per instance in the schematic and once per finger drawn.
    """
    area = width * length * 1e12
    draws = instances * fingers if drawn else instances
    draw_width = width / draws
    return {
        "threshold": point["gm_id"] * kit["delvto"] / np.sqrt(area),
        "mobility": kit["factuo"] / np.sqrt(area),
        "length": abs(point["length_sensitivity"]) * kit["dl"] / length / np.sqrt(draws),
        "width": kit["dw"] / draw_width / np.sqrt(draws),
    }


def total(terms):
    return float(np.sqrt(sum(value ** 2 for value in terms.values())))


def fingers_for(current, finger_current):
    return max(1, int(round(current / finger_current)))


def size(folder, netlist):
    nmos = Table(read_table(folder / "nmos.dat", NMOS_COLUMNS), 0.13e-6,
                 read_table(folder / "nmos_long.dat", NMOS_LONG_COLUMNS))
    pmos = Table(read_table(folder / "pmos.dat", MIRROR_COLUMNS), bias["pmos_length"])
    pmos_cascode = Table(read_table(folder / "pmos_cascode.dat", MIRROR_COLUMNS), bias["cascode_length"])
    sink = Table(read_table(folder / "sink.dat", MIRROR_COLUMNS), bias["sink_length"])
    matching = kit_matching()
    rppd = kit_rppd()

    # stage and reference
    m1_current = design["drain_current"]
    m1_finger = nmos.point(design["m1_vds"], m1_current / design["m1_fingers"])
    # m1's source and the reference's rppd as the simulated macro has them: the layout script
    # sizes the rppd from its resistance estimates and sets rsource_bus
    ls_loss = spiral_resistance(design["ls"])
    m1_source = ls_loss + instance_value(Path(netlist).parent / "rapello.sp", "rsource_bus", "value")
    degen_width, degen_length = (instance_value(netlist, "xref_degen_left", key) for key in ("w", "l"))
    m1_gm = m1_finger["gm"] * design["m1_fingers"]
    m1_gmb = m1_finger["gmb"] * design["m1_fingers"]
    degeneration = 1 + (m1_gm + m1_gmb) * m1_source

    # the reference cascode sits at ref_top, m2 at the drain; m2's higher vds lowers its vgs
    # and lifts m1's drain above the reference's, which the ratio below carries
    drain = design["supply"] - m1_current * (design["feed_resistance"] + spiral_resistance(design["lout"]))
    finger_current = m1_current / design["m2_fingers"]
    ref_top = design["supply"] - bias["pmos_vds_typical"]
    m2_vgs = nmos.at(drain - design["m1_vds"], finger_current)["vgs"]
    cascode_vgs = nmos.at(ref_top - design["m1_vds"], finger_current)["vgs"]
    drain_offset = cascode_vgs - m2_vgs
    ratio_error = m1_finger["gds"] / m1_finger["ids"] * drain_offset / degeneration
    reference_current = m1_current / bias["m1_ratio"]

    degen_drawn = rppd_resistance(rppd, degen_width, degen_length) / 2

    # pmos row
    p_ref_current = reference_current + bias["loop_current"]
    diode_current = bias["mirror_gain"] * bias["iref"]
    pmos_finger = pmos.point(bias["pmos_vds_typical"], bias["pmos_finger_current"])
    pmos_low = pmos.point(bias["pmos_vds_low"], bias["pmos_finger_current"])
    if pmos_finger["vdss"] + bias["pmos_vdsat_margin"] > bias["pmos_vds_low"]:
        raise ValueError(f"pmos vdsat {pmos_finger['vdss']:.3f} V leaves under {bias['pmos_vdsat_margin']} V at 1.08 V")
    pmos_devices = {}
    # xp_ref counts its fingers at the finger current that the diode leg really carries
    copied = bias["mirror_leg"] / fingers_for(diode_current, bias["pmos_finger_current"])
    for name, current in (("xp_diode", diode_current), ("xp_ref", p_ref_current),
                          ("xp_stack", bias["iref"]), ("xp_det", 10e-6), ("xstack_feed", 60e-6),
                          ("xmode_feed", 60e-6)):
        finger_current = copied if name == "xp_ref" else bias["pmos_finger_current"]
        fingers = fingers_for(current, finger_current)
        pmos_devices[name] = {"width": fingers * bias["pmos_finger_width"], "fingers": fingers,
                              "length": bias["pmos_length"],
                              "current": fingers * bias["pmos_finger_current"], "point": pmos_finger}
    # the cascodes run at xloop's density, so each drain sits at ref_top's level
    cascode_finger = pmos_cascode.point(bias["pmos_vds_typical"], bias["cascode_finger_current"])
    for name, current in (("xp_cascode", diode_current), ("xp_stack_cascode", bias["iref"]), ("xloop", bias["loop_current"])):
        fingers = fingers_for(current, bias["cascode_finger_current"])
        pmos_devices[name] = {"width": fingers * bias["pmos_finger_width"], "fingers": fingers,
                              "length": bias["cascode_length"],
                              "current": fingers * bias["cascode_finger_current"], "point": cascode_finger}
    # xp_det's cascode is half a finger wide
    pmos_devices["xp_det_cascode"] = {"width": bias["pmos_finger_width"] / 2, "fingers": 1,
                                      "length": bias["cascode_length"],
                                      "current": 10e-6, "point": cascode_finger}

    # sinks, each lower device under an upper device of its size; the self-biased cascode
    # holds every lower device at one vds, so their ratio holds below vdsat too
    sink_finger = sink.point(bias["sink_vds"], bias["sink_finger_current"])
    sink_devices = {}
    for name, current in (("xin", bias["iref"]), ("xn_mirror", diode_current), ("xn_loop", bias["loop_current"])):
        sink_devices[name] = fingers_for(current, bias["sink_finger_current"])

    # spread of m1's current, drawn and schematic
    width = design["finger_width"]
    chain = p_ref_current / reference_current
    spread = {}
    for drawn in (True, False):
        column = {}

        def add(label, terms, weight):
            for term, value in terms.items():
                column[(label, term)] = value * weight

        n = matching["nmos"]
        p = matching["pmos"]
        add("reference", device_spread(n, m1_finger, bias["reference_units"] * width, 0.13e-6,
                                       bias["reference_units"], 1, drawn), 1 / degeneration)
        add("m1", device_spread(n, m1_finger, design["m1_fingers"] * width, 0.13e-6, 1,
                                design["m1_fingers"], drawn), 1 / degeneration)

        # the cascodes set the two drains: a vgs error moves m1's vds against the reference's
        cascode_point = nmos.point(ref_top - design["m1_vds"], finger_current)
        m2_point = nmos.point(drain - design["m1_vds"], finger_current)
        drain_weight = m1_finger["gds"] / m1_finger["ids"] / degeneration
        for label, point, fingers, instances in (
                ("reference cascode", cascode_point, bias["cascode_fingers"], bias["cascode_units"]),
                ("m2", m2_point, design["m2_fingers"], 1)):
            terms = device_spread(n, point, fingers * instances * width, 0.13e-6, instances,
                                  fingers if label == "m2" else 1, drawn)
            add(label, {term: value / point["gm_id"] for term, value in terms.items()}, drain_weight)

        # the reference's rppd drop
        drop = reference_current * degen_drawn
        resistor = rppd["mismatch_pct"] / 100 / np.sqrt(degen_width * 1e6 * degen_length * 1e6) / np.sqrt(2)
        column[("degeneration rppd", "sheet")] = m1_finger["gm_id"] * drop * resistor / degeneration

        for name in ("xp_diode", "xp_ref"):
            fingers = pmos_devices[name]["fingers"]
            add(name, device_spread(p, pmos_finger, fingers * bias["pmos_finger_width"], bias["pmos_length"],
                                    1, fingers, drawn), chain)
        for name, weight in (("xin", chain), ("xn_mirror", chain), ("xn_loop", bias["loop_current"] / reference_current)):
            fingers = sink_devices[name]
            add(name, device_spread(n, sink_finger, fingers * bias["sink_finger_width"], bias["sink_length"],
                                    1, fingers, drawn), weight)
        spread["drawn" if drawn else "schematic"] = column

    return {
        "m1_finger": m1_finger, "degeneration": degeneration, "ratio_error": ratio_error,
        "drain_offset": drain_offset, "reference_current": reference_current, "p_ref_current": p_ref_current,
        "degen_width": degen_width, "degen_length": degen_length, "degen_drawn": degen_drawn, "m1_source": m1_source,
        "pmos": pmos_devices, "pmos_low": pmos_low, "sink_finger": sink_finger, "sinks": sink_devices,
        "spread": spread,
    }


def expected_lines(result):
    """Device sizes that the netlist must carry, as name: (w, l, ng)."""
    lines = {}
    for name, device in result["pmos"].items():
        lines[name] = (device["width"], device["length"], device["fingers"])
    for name, fingers in result["sinks"].items():
        sizes = (fingers * bias["sink_finger_width"], bias["sink_length"], fingers)
        lines[name] = sizes
        lines[f"{name}_top"] = sizes
    for number in range(1, bias["reference_units"] + 1):
        lines[f"xref{number}"] = (design["finger_width"], 0.13e-6, 1)
    for side in ("left", "right"):
        lines[f"xref_cascode_{side}"] = (bias["cascode_fingers"] * design["finger_width"], 0.13e-6, bias["cascode_fingers"])
    return lines


def check_netlist(path, lines):
    text = Path(path).read_text()
    found = {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0] in lines:
            parameters = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = parameters
    problems = []
    for name, (width, length, fingers) in lines.items():
        if name not in found:
            problems.append(f"{name} is missing")
            continue
        parameters = found[name]
        drawn = (float(parameters["w"].rstrip("u")) * 1e-6, float(parameters["l"].rstrip("u")) * 1e-6,
                 int(parameters["ng"]) if fingers is not None else None)
        if not (np.isclose(drawn[0], width, rtol=1e-6) and np.isclose(drawn[1], length, rtol=1e-6) and drawn[2] == fingers):
            problems.append(f"{name}: netlist w={parameters['w']} l={parameters['l']} ng={parameters.get('ng')}, "
                            f"sized w={width * 1e6:g}u l={length * 1e6:g}u ng={fingers}")
    return problems


def main(arguments):
    if len(arguments) not in (2, 3):
        sys.exit(__doc__)
    result = size(Path(arguments[0]), arguments[1])
    finger = result["m1_finger"]

    print(f"{'reference':24s}{bias['reference_units']} x w=5u l=0.13u ng=1, "
          f"{result['reference_current'] * 1e3:.3f} mA, gm/id {finger['gm_id']:.1f} /V")
    print(f"{'degeneration':24s}1 + (gm + gmb) R = {result['degeneration']:.3f}")
    print(f"{'drain offset':24s}{result['drain_offset'] * 1e3:.1f} mV, m1 {result['ratio_error'] * 100:+.2f}% over 1:5 "
          f"by estimate, {(bias['m1_ratio'] / bias['reference_ratio'] - 1) * 100:+.2f}% in the bias testbench")
    print(f"{'reference rppd':24s}2 x w={result['degen_width'] * 1e6:g}u l={result['degen_length'] * 1e6:g}u, "
          f"{result['degen_drawn']:.2f} ohm against {bias['reference_ratio']} x (ls loss + rsource_bus) = "
          f"{bias['reference_ratio'] * result['m1_source']:.2f} ohm")
    print()
    print(f"{'pmos':20s}{'w um':>8s}{'l um':>6s}{'ng':>5s}{'ua':>8s}{'gm/id':>7s}{'vov mv':>8s}{'vdsat mv':>9s}")
    for name, device in result["pmos"].items():
        point = device["point"]
        print(f"{name:20s}{device['width'] * 1e6:8.1f}{device['length'] * 1e6:6.2f}{device['fingers']:5d}"
              f"{device['current'] * 1e6:8.0f}{point['gm_id']:7.1f}{point['overdrive'] * 1e3:8.0f}{point['vdss'] * 1e3:9.0f}")
    print(f"{'':20s}mirror vdsat at 1.08 V: {result['pmos_low']['vdss'] * 1e3:.0f} mV against "
          f"{bias['pmos_vds_low'] * 1e3:.0f} mV of vds")
    sink = result["sink_finger"]
    print()
    print(f"{'sink':20s}{'w um':>8s}{'l um':>6s}{'ng':>5s}{'ua':>8s}{'gm/id':>7s}{'vov mv':>8s}{'vdsat mv':>9s}")
    for name, fingers in result["sinks"].items():
        print(f"{name + ', ' + name + '_top':20s}{fingers * 4:8.1f}{2.0:6.2f}{fingers:5d}"
              f"{fingers * bias['sink_finger_current'] * 1e6:8.0f}{sink['gm_id']:7.1f}"
              f"{sink['overdrive'] * 1e3:8.0f}{sink['vdss'] * 1e3:9.0f}")

    print()
    print(f"{'m1 current spread, %':34s}{'drawn':>8s}{'schematic':>11s}")
    drawn, schematic = result["spread"]["drawn"], result["spread"]["schematic"]
    for key in drawn:
        if max(drawn[key], schematic[key]) >= 0.005e-2:
            print(f"{key[0] + ' ' + key[1]:34s}{drawn[key] * 100:8.2f}{schematic[key] * 100:11.2f}")
    print(f"{'total':34s}{total(drawn) * 100:8.2f}{total(schematic) * 100:11.2f}")

    problems = check_netlist(arguments[1], expected_lines(result))
    if len(arguments) == 3:
        Path(arguments[2]).write_text(json.dumps({
            "generator": "sizing/size_bias.py", "corner": "tt",
            "reference_ma": result["reference_current"] * 1e3, "degen_length_um": result["degen_length"] * 1e6,
            "pmos": {name: {"w_um": device["width"] * 1e6, "l_um": device["length"] * 1e6, "ng": device["fingers"],
                            "gm_id": device["point"]["gm_id"], "overdrive_v": device["point"]["overdrive"]}
                     for name, device in result["pmos"].items()},
            "sinks": result["sinks"],
            "m1_spread_pct": {"drawn": total(drawn) * 100, "schematic": total(schematic) * 100},
        }, indent=1) + "\n")
    if problems:
        sys.exit(f"{arguments[1]} differs from the sizing:\n  " + "\n  ".join(problems))


if __name__ == "__main__":
    main(sys.argv[1:])

"""The model bench: block simulations of this corner, the model, and the transistors.

Usage: python -m rapello.model_bench [FOLDER]

Run by sign-off as the command of bench model, once for each corner, in
$SIGNOFF_DIR (or FOLDER). It simulates the blocks (rapello.blocks) in the
normal mode and in low gain, writes their values to model_parameters.json,
reads that file back into the model (rapello.model), simulates the whole
macro on transistors in both modes, and prints:

    s21_error_db            |model S21 - transistor S21| at 3 GHz, in dB (row model_s21)
    s21_db, s11_db, nf_db   the model's figures at 3 GHz
    s21_rg_db, nf_rg_db     the same with the gate resistance of M1 and the cascode (review R17)
    s21_rg_change_db, nf_rg_change_db  what the gate resistance moves them by
    transistor_s21_db       the whole macro's S21 at 3 GHz, from its sp run here
    shortcut_error_db       the matched-stage gain GT = Gm^2 Rs Rp less the transistors (review R5)
    rise_mv                 the model's detector rise, -30 to -20 dBm
    det_m40_mv ... det_m15_mv  the model's detector output from -40 to -15 dBm
    low_s21_db, low_s11_db, low_nf_db  the model's figures at 3 GHz in low gain
    low_s21_error_db, low_s11_error_db  |model - transistors| in low gain at 3 GHz, in dB
    transistor_low_s21_db, transistor_low_s11_db  the whole macro in low gain, from its sp run here
    gain_step_db            the model's S21 in the normal mode less its S21 in low gain
    gain_step_rg_db         the same with the gate resistance
    low_rise_mv             the model's detector rise in low gain, -30 to -20 dBm
    divider, low_divider    |D|, the share of M1's current that reaches the drain, in each mode
    low_m1_current_ma       M1's current in low gain

Every figure but those named rg is the model without gate resistance, as the
transistors carry none of the estimate. No row judges the low-gain figures.

Any failed simulation, unread value or file ends the run with an error.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, sparams
from .figures import report
from .model import CASCODE, TANK_SIDE, Macro, load_parameters, save_parameters

CARRIER = 3e9
DETECTOR_LEVELS_DBM = (-40, -35, -30, -25, -20, -15)


def spirals(folder):
    """Lg and Ls as the macro places them, each simulated as a block: series R and L at 3 GHz.

    Ls is taken with rsource_bus in series, as it sits in M1's source.
    """
    values = {name: blocks.spiral(name) for name in ("lg", "ls")}
    lines = [blocks._head("model block: spirals"),
             "v_lg p_lg 0 dc 0 ac 1", f"x_lg p_lg 0 spiral l={values['lg']:g}",
             "v_ls p_ls 0 dc 0 ac 1", f"r_bus p_ls m_ls {blocks.source_bus():g}",
             f"x_ls m_ls 0 spiral l={values['ls']:g}"]
    lines += [".control", f"ac lin 1 {CARRIER:g} {CARRIER:g}",
              "print " + " ".join(f"real(i(v_{n})) imag(i(v_{n}))" for n in values), ".endc", ".end", ""]
    path = Path(folder) / "spirals.sp"
    path.write_text("\n".join(lines))
    text = blocks.ngspice(path, folder)
    printed = blocks.printed_values(text, [f"{part}(i(v_{n}))" for n in values for part in ("real", "imag")])
    result = {}
    w = 2 * math.pi * CARRIER
    for name in values:
        z = -1 / complex(printed[f"real(i(v_{name}))"], printed[f"imag(i(v_{name}))"])
        result[f"{name}_ohm"] = z.real
        result[f"{name}_h"] = z.imag / w
    return result


def harness_capacitance(name):
    return blocks.instance_value(blocks.ROOT / "benches" / "harness.sp", name, "value")


def operating(stage, wire):
    """The model's values that follow the operating point of one mode.

    The off cascode device has a gm near zero, which the model leaves out, and keeps its
    capacitances: its source junction and gate overlap on the cascode node and, for M2b,
    its drain junction and overlap on the drain.
    """
    values = {
        "gm1": stage["m1_gm"],
        "gmb1": stage["m1_gmb"],
        "gds1": stage["m1_gds"],
        "cgs1": stage["m1_cgs"] + stage["m1_cgsol"] + wire("gate", "src"),
        "cgd1": stage["m1_cgd"] + stage["m1_cgdol"] + wire("gate", "xstage_cascode"),
        "cgb1": stage["m1_cgb"],
        "sid1": stage["m1_sid"],
        "c1": stage["m1_cigid"],
        "c_src": stage["m1_cjs"] + wire("src"),
        "c_x": stage["m1_cjd"] + wire("xstage_cascode"),
        "c_drain": wire("drain"),
    }
    for device in CASCODE:
        role = f"m{device}"
        values.update({
            f"gm{device}": stage[f"{role}_gm"],
            f"gmb{device}": stage[f"{role}_gmb"],
            f"gds{device}": stage[f"{role}_gds"],
            f"cgs{device}": stage[f"{role}_cgs"] + stage[f"{role}_cgsol"],
            f"sid{device}": stage[f"{role}_sid"],
        })
        values["c_x"] += stage[f"{role}_cjs"] + stage[f"{role}_cgs"] + stage[f"{role}_cgsol"]
        if device in TANK_SIDE:
            values["c_drain"] += stage[f"{role}_cjd"] + stage[f"{role}_cgd"] + stage[f"{role}_cgdol"]
    return values


def parameters(folder):
    """Simulate every block and gather the model's parameters."""
    core = blocks.CoreNetlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    stage = blocks.stage(folder, core)
    low = blocks.stage(folder, core, gain_low=True)
    parts = blocks.parts(folder, core)
    tank = blocks.tank(folder, stage["core_vdd_v"])
    transfer = blocks.detector_transfer(folder, stage["drain_v"], stage["core_vdd_v"])
    w = 2 * math.pi * blocks.FREQUENCIES
    wire = core.capacitance

    # the detector hangs on the drain through its coupling capacitor; its gate sees the
    # device's gate capacitance, its wiring and the bias resistor
    detector_gate = (1j * w * (stage["detector_cgs"] + stage["detector_cgsol"] + stage["detector_cgd"]
                               + stage["detector_cgdol"] + stage["detector_cgb"] + wire("xdetector_gate"))
                     + parts["detector_bias"])
    y_couple = parts["couple"] + 1j * w * wire("drain", "xdetector_gate")
    y_detector = y_couple * detector_gate / (y_couple + detector_gate)

    values = {
        "source_ohm": 50.0,
        "load_ohm": 50.0,
        "pad_f": harness_capacitance("cpad"),
        "mixer_f": harness_capacitance("cmixer"),
        "temperature_c": float(os.environ["SIGNOFF_TEMP"]),
        **spirals(folder),
        **operating(stage, wire),
        **{f"low_{key}": value for key, value in operating(low, wire).items()},
        "c_ds1": wire("src", "xstage_cascode"),
        "c_in": wire("in"),
        "c_gate": wire("gate"),
        "c_drain_x": wire("drain", "xstage_cascode"),
        "frequency_hz": blocks.FREQUENCIES,
        "y_block": parts["block"] + 1j * w * wire("in", "gate"),
        "y_feed": parts["feed"],
        "y_bypass": parts["bypass"],
        "y_bypass_gain": parts["bypass_gain"],
        "y_bypass_dump": parts["bypass_dump"],
        "y_detector": y_detector,
        "tank_y11": tank["y11"],
        "tank_y12": tank["y12"],
        "tank_y21": tank["y21"],
        "tank_y22": tank["y22"],
        "drain_amplitude_v": np.array(transfer["drain_amplitude_v"]),
        "det_out_v": np.array(transfer["det_out_v"]),
    }
    return values, stage, low


def db(value):
    return 20 * math.log10(abs(value))


def main(arguments):
    if len(arguments) > 1:
        sys.exit(__doc__)
    folder = Path(arguments[0] if arguments else os.environ["SIGNOFF_DIR"]).resolve()
    values, stage, low_stage = parameters(folder)
    path = folder / "model_parameters.json"
    save_parameters(values, path)
    loaded = load_parameters(path)
    model = Macro(loaded, gate_resistance=False)
    gated = Macro(loaded)
    low = Macro(loaded, gate_resistance=False, mode="low")
    low_gated = Macro(loaded, mode="low")

    w = 2 * math.pi * CARRIER
    s = sparams.s_at(blocks.macro(folder), CARRIER)
    s_low = sparams.s_at(blocks.macro(folder, gain_low=True), CARRIER)
    transistor_s21 = db(s[1, 0])
    model_s21 = db(model.s21(w))
    low_s21 = db(low.s21(w))
    figures = {
        "s21_error_db": abs(model_s21 - transistor_s21),
        "s21_db": model_s21,
        "transistor_s21_db": transistor_s21,
        "shortcut_s21_db": model.shortcut_gain_db(w),
        "shortcut_error_db": model.shortcut_gain_db(w) - transistor_s21,
        "s11_db": db(model.s11(w)),
        "transistor_s11_db": db(s[0, 0]),
        "nf_db": model.nf_db(w),
        "rise_mv": model.rise_mv(),
        "zin_real_ohm": model.zin(w).real,
        "zin_imag_ohm": model.zin(w).imag,
        "wt_over_w": model.wt_effective(w) / w,
        "m1_current_ma": stage["m1_ids"] * 1e3,
        "m1_gate_ohm": gated.m1_gate_ohm,
        **{f"m{device}_gate_ohm": gated.cascode_gate_ohm[device] for device in CASCODE},
        "s21_rg_db": db(gated.s21(w)),
        "s21_rg_change_db": db(gated.s21(w)) - model_s21,
        "nf_rg_db": gated.nf_db(w),
        "nf_rg_change_db": gated.nf_db(w) - model.nf_db(w),
        "zin_real_rg_ohm": gated.zin(w).real,
    }
    for dbm in DETECTOR_LEVELS_DBM:
        figures[f"det_m{-dbm}_mv"] = model.det_out(dbm)[0] * 1e3

    figures.update({
        "low_s21_db": low_s21,
        "low_s11_db": db(low.s11(w)),
        "low_s21_error_db": abs(low_s21 - db(s_low[1, 0])),
        "low_s11_error_db": abs(db(low.s11(w)) - db(s_low[0, 0])),
        "transistor_low_s21_db": db(s_low[1, 0]),
        "transistor_low_s11_db": db(s_low[0, 0]),
        "gain_step_db": model_s21 - low_s21,
        "gain_step_rg_db": db(gated.s21(w)) - db(low_gated.s21(w)),
        "low_nf_db": low.nf_db(w),
        "low_rise_mv": low.rise_mv(),
        "low_divider": abs(low.divider(w)),
        "divider": abs(model.divider(w)),
        "low_m1_current_ma": low_stage["m1_ids"] * 1e3,
    })
    report("model", figures)


if __name__ == "__main__":
    main(sys.argv[1:])

"""Model of the Rapello macro: gain, match, noise and the test detector.

The model is the inductively degenerated cascode written out as its
equations, with every element's value taken from block simulations of this
corner (rapello.blocks), never from the transistor S-parameters that it is
compared against. All quantities are small-signal phasors at angular
frequency w; e is the source's open-circuit voltage, Rs its resistance.

Input. The source and the 100 fF pad, the spiral Lg with its series loss
R_Lg, the core's wiring on its in pin, the DC block, the gate node, which
carries the gate feed and the wiring, and M1's gate resistance Rg with the
inner gate behind it, which carries Cgb and the Miller share of Cgd, are
folded one node at a time into a Thevenin source (e_k, Z_k). M1 with its
degeneration then loads it with

    Z_core = 1/(jw Cgs) + Z_s (1 + gm/(jw Cgs))
           = 1/(jw Cgs) + R_Ls + jw Ls + wT Ls - j (wT/w) R_Ls   for Z_s = R_Ls + jw Ls

so that at the pin side of Lg

    Zin = R_Lg + jw Lg + 1/(jw C_block) + Rg + Z_core                   (shunts aside)
        = R_Lg + R_Ls + Rg + jw (Lg + Ls) + 1/(jw Cgs) + 1/(jw C_block) + wT Ls - j (wT/w) R_Ls

Z_s holds Ls, its loss, the source node's capacitance and M1's body effect.
Rg is the layout's estimate from the drawn gate contacts (M1_GATE_OHM). It
is placed ahead of all of M1's gate capacitance, as the kit's model places
its own gate resistance. With Cgd's Miller share left outside it, the S21
that Rg costs would read about ten times too small. The simulated
transistors use the kit's plain form, which carries none of the estimate, so
Macro(p, gate_resistance=False) sets the gate resistance of M1 and of each
cascode device to zero to compare with them. The plain form does carry the
silicide-to-poly part of the gate resistance, 20 ohm a finger (0.2 ohm on M1,
1.7 ohm on M2a, 0.5 ohm on M2b and on M2c), which the model leaves out in
both cases.

Input stage. i_g = e_5/(Z_5 + Z_core), v_gs = i_g/(jw Cgs) and
i_1 = gm v_gs. For the source alone this is i_1 = Gm e with
Gm = wT/(jw (Rs + Zin)), whose magnitude is wT/(w |Rs + Zin|), not the
matched wT/(2 w Rs).

Cascode. M2 is three devices on the cascode node: M2a (12 fingers, gate
cas_gate) and M2b (38, gate cas_gain) with their drains on the tank, and M2c
(38, gate cas_dump) with its drain on vdd. The normal mode (Macro(p,
mode="normal")) turns on M2a and M2b, low gain (mode="low") M2a and M2c, and
each mode has its own operating point, with the low-gain values under keys
that begin with low_. Each on device k has

    gm_k' = gm_k/(1 + jw Cgs_k (Rg_k + Z_bypass,k))

with its own gate resistance (M2A_GATE_OHM, M2B_GATE_OHM, M2C_GATE_OHM) in
series with the bypass of its own gate. The off device adds only its
capacitances, its source junction and gate overlap to C_x and, for M2b in
low gain, its drain junction and overlap to C_d. With T the sum of
gm' + gmb over the on devices and T_d its share whose drains are on the
tank, the cascode node has

    G = T + g_dump + y_dx + jw (C_x + Cgd),   D = (T_d + y_dx)/G

Here y_dx = gds + jw C_dx, the gds of the on devices on the tank side and
the wiring from the drain, carries the drain's large swing back into the
cascode node, which the two-node solution in Macro.cascode keeps. g_dump is
the gds of M2c in low gain, whose drain is an AC ground. The cascode's
output conductance is g_out = y_dx (1 - D). D is close to 1 in
the normal mode and close to 12/50 in low gain, because the 38 fingers of
M2c take their share of M1's current to vdd. M1's drain-source admittance
y_ds = gds1 + jw C_ds (the wiring between its interleaved drain and source)
is folded into its transconductance, gm' = gm/(1 + y_ds Z_x), and into its
body term, where v_x = -J Z_x.

Output. The tank is the two-port (y11, y12, y21, y22) of its block
simulation, drain to rf_out. With the load Y_L = 1/R_L + jw C_mixer

    Y_d   = y11 - y12 y21/(y22 + Y_L) + jw C_d + Y_detector
    v_d   = -D J/(Y_d + g_out),     J = i_ch - jw Cgd v_g
    v_out = -y21 v_d/(y22 + Y_L)
    S21   = 2 v_out/e

Noise. Each source is carried to J, the current that the input stage pulls
from the cascode node, by its own transfer, and the noise factor is the sum of their powers over the
source's (at 290 K): the losses of Lg, Ls and the DC block, the gate feed,
4kT Rg of M1's gate resistance ahead of the inner gate, M1's channel noise
S_id (from its op point) and its induced gate noise
S_ig = (2/5) S_id (w Cgs/gm)^2 with correlation j c, the channel noise of
each on cascode device and 4kT Rg |gm'|^2 of its gate resistance, and the
tank's loss divided back through the cascode divider. A device on the tank
side reaches J as (1 - D)/D of its noise, M2c in full.
The gate noise takes gd0 = gm, which is stated as an estimate.

Detector. The detector block gives det_out against the drain amplitude;
the model reads it at the drain amplitude that its gain gives at each input
level, by monotone interpolation in the square of the amplitude, on which the
square-law part is a straight line, so the low gain's small swings need no
levels of their own.
"""

import json
import math
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN
from scipy.interpolate import PchipInterpolator

from .noise import REFERENCE_TEMPERATURE


# cascode devices, those on in each mode, those whose drain is the tank's, and each one's gate bypass
CASCODE = ("2a", "2b", "2c")
MODES = {"normal": ("2a", "2b"), "low": ("2a", "2c")}
TANK_SIDE = ("2a", "2b")
BYPASS = {"2a": "y_bypass", "2b": "y_bypass_gain", "2c": "y_bypass_dump"}

# keys that a parameter file must hold, each a number or a list of numbers
# the values of the operating point are held twice, for the normal mode and, prefixed low_, for low gain
OPERATING = (
    "gm1", "gmb1", "gds1", "cgs1", "cgd1", "cgb1", "sid1", "c1",
    *(f"{value}{device}" for device in CASCODE for value in ("gm", "gmb", "gds", "cgs", "sid")),
    "c_src", "c_x", "c_drain",
)
SCALARS = (
    "source_ohm", "load_ohm", "pad_f", "mixer_f", "lg_h", "lg_ohm", "ls_h", "ls_ohm", "temperature_c",
    "c_ds1", "c_in", "c_gate", "c_drain_x",
    *OPERATING, *(f"low_{key}" for key in OPERATING),
)
SPECTRA = ("frequency_hz", "y_block", "y_feed", "y_bypass", "y_bypass_gain", "y_bypass_dump", "y_detector",
           "tank_y11", "tank_y12", "tank_y21", "tank_y22")
DETECTOR = ("drain_amplitude_v", "det_out_v")

# gate resistance of m1 and of each cascode device in ohm, the layout's estimate from the drawn gate
# contacts (one contact a finger at one end of its poly). the layout script stops if its figures differ.
M1_GATE_OHM = 0.7846
M2A_GATE_OHM = 6.5385
M2B_GATE_OHM = 2.0648
M2C_GATE_OHM = 2.0648


def dbm_to_amplitude(dbm, source_ohm=50.0):
    """Open-circuit amplitude of a source that makes dbm available into its match."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (dbm / 10))


def _complex(value, key):
    array = np.asarray(value, dtype=float)
    if array.ndim != 2 or array.shape[1] != 2:
        raise ValueError(f"{key}: expected a list of [real, imaginary] pairs")
    return array[:, 0] + 1j * array[:, 1]


def load_parameters(path):
    """Read and check a parameter file written by the model bench."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such parameter file")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    if not isinstance(raw, dict):
        raise ValueError(f"{path}: not a table of parameters")
    missing = [key for key in SCALARS + SPECTRA + DETECTOR if key not in raw]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")

    parameters = {}
    for key in SCALARS:
        value = raw[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {key} is not a finite number")
        parameters[key] = float(value)
    parameters["frequency_hz"] = np.asarray(raw["frequency_hz"], dtype=float)
    count = len(parameters["frequency_hz"])
    if count < 2 or np.any(np.diff(parameters["frequency_hz"]) <= 0):
        raise ValueError(f"{path}: frequencies must rise")
    for key in SPECTRA[1:]:
        parameters[key] = _complex(raw[key], key)
        if len(parameters[key]) != count:
            raise ValueError(f"{path}: {key} has {len(parameters[key])} points for {count} frequencies")
    for key in DETECTOR:
        parameters[key] = np.asarray(raw[key], dtype=float)
    if len(parameters["drain_amplitude_v"]) != len(parameters["det_out_v"]) or len(parameters["det_out_v"]) < 3:
        raise ValueError(f"{path}: the detector transfer needs three or more matching points")
    for key, array in parameters.items():
        if isinstance(array, np.ndarray) and not np.all(np.isfinite(array)):
            raise ValueError(f"{path}: {key} holds nan or inf")
    on = [f"gm{device}" for device in MODES["normal"]] + [f"low_gm{device}" for device in MODES["low"]]
    for key in ("source_ohm", "load_ohm", "cgs1", "low_cgs1", "gm1", "low_gm1", *on, "lg_h", "ls_h"):
        if parameters[key] <= 0:
            raise ValueError(f"{path}: {key} must be positive")
    return parameters


def save_parameters(parameters, path):
    """Write parameters as the bench hands them to the model; complex spectra as pairs."""
    out = {}
    for key, value in parameters.items():
        if isinstance(value, np.ndarray) and np.iscomplexobj(value):
            out[key] = [[float(v.real), float(v.imag)] for v in value]
        elif isinstance(value, np.ndarray):
            out[key] = [float(v) for v in value]
        else:
            out[key] = value
    Path(path).write_text(json.dumps(out, indent=1))


def _at(parameters, key, frequency):
    grid = parameters["frequency_hz"]
    if not grid[0] <= frequency <= grid[-1]:
        raise ValueError(f"{frequency:g} Hz lies outside the blocks' {grid[0]:g} to {grid[-1]:g} Hz")
    values = parameters[key]
    return complex(np.interp(frequency, grid, values.real) + 1j * np.interp(frequency, grid, values.imag))


def _thevenin(e, z, y_shunt):
    """Source (e, z) with a shunt admittance across its terminals."""
    return e / (1 + z * y_shunt), z / (1 + z * y_shunt)


class Macro:
    """The macro's small-signal equations at one corner, in the normal mode or in low gain.

    With gate_resistance=False, M1 and the cascode have no gate resistance, as in the simulated transistors.
    """

    def __init__(self, parameters, gate_resistance=True, mode="normal"):
        if mode not in MODES:
            raise ValueError(f"no mode {mode!r}; the macro has {', '.join(MODES)}")
        self.on = MODES[mode]
        self.p = dict(parameters)
        if mode == "low":
            self.p.update({key: parameters[f"low_{key}"] for key in OPERATING})
        self.m1_gate_ohm = M1_GATE_OHM if gate_resistance else 0.0
        drawn = {"2a": M2A_GATE_OHM, "2b": M2B_GATE_OHM, "2c": M2C_GATE_OHM}
        self.cascode_gate_ohm = {device: drawn[device] if gate_resistance else 0.0 for device in CASCODE}

    # --- elements ---------------------------------------------------------------

    def z_lg(self, w):
        return self.p["lg_ohm"] + 1j * w * self.p["lg_h"]

    def z_source_leg(self, w):
        """Ls with its loss, beside the source node's capacitance."""
        p = self.p
        z_ls = p["ls_ohm"] + 1j * w * p["ls_h"]
        return 1 / (1 / z_ls + 1j * w * p["c_src"])

    def z_s(self, w):
        """Source leg as the gate loop sees it, with M1's body and drain-source terms."""
        z = self.z_source_leg(w)
        return z / (1 + self.gmb_effective(w) * z)

    def load(self, w):
        p = self.p
        return 1 / p["load_ohm"] + 1j * w * p["mixer_f"]

    def tank_with_load(self, w):
        """Admittance that the loaded tank shows the drain, and v_out/v_d."""
        p = self.p
        f = w / (2 * math.pi)
        y11, y12, y21, y22 = (_at(p, key, f) for key in ("tank_y11", "tank_y12", "tank_y21", "tank_y22"))
        return y11 - y12 * y21 / (y22 + self.load(w)), -y21 / (y22 + self.load(w))

    def drain_admittance(self, w):
        """Y_d: the loaded tank, the cascode's drain capacitance and wiring, and the detector."""
        p = self.p
        return (self.tank_with_load(w)[0] + 1j * w * p["c_drain"]
                + _at(p, "y_detector", w / (2 * math.pi)))

    # --- cascode ----------------------------------------------------------------

    def gm2_effective(self, w, device):
        """A cascode device's transconductance, its gate resistance and its gate's bypass as its gate impedance."""
        p = self.p
        z_gate = self.cascode_gate_ohm[device] + 1 / _at(p, BYPASS[device], w / (2 * math.pi))
        return p[f"gm{device}"] / (1 + 1j * w * p[f"cgs{device}"] * z_gate)

    def transconductance(self, w, devices):
        """gm' + gmb summed over those of devices that are on."""
        return sum(self.gm2_effective(w, device) + self.p[f"gmb{device}"] for device in devices if device in self.on)

    def y_dx(self, w):
        """Drain to cascode node: gds of the on devices on the tank side and the wiring."""
        p = self.p
        return sum(p[f"gds{device}"] for device in TANK_SIDE if device in self.on) + 1j * w * p["c_drain_x"]

    def g_dump(self):
        """gds of the on devices whose drains are AC grounds."""
        return sum(self.p[f"gds{device}"] for device in self.on if device not in TANK_SIDE)

    def cascode(self, w):
        """Divider D, output conductance g_out and the cascode node's impedance Z_x.

        With G = T + g_dump + y_dx + jw (C_x + Cgd) at the cascode node, T_d the tank side's
        share of T and J the current that M1 pulls from the node:
            v_x = (y_dx v_d - J)/G,   v_d = -D J/(Y_d + g_out)
            D = (T_d + y_dx)/G,   g_out = y_dx (1 - D)
            v_x = -J Z_x,   Z_x = (1 + y_dx D/(Y_d + g_out))/G
        """
        p = self.p
        node = (self.transconductance(w, CASCODE) + self.g_dump() + self.y_dx(w)
                + 1j * w * (p["c_x"] + p["cgd1"]))
        divider = (self.transconductance(w, TANK_SIDE) + self.y_dx(w)) / node
        g_out = self.y_dx(w) * (1 - divider)
        z_x = (1 + self.y_dx(w) * divider / (self.drain_admittance(w) + g_out)) / node
        return divider, g_out, z_x

    # --- input stage --------------------------------------------------------------

    def y_ds(self, w):
        return self.p["gds1"] + 1j * w * self.p["c_ds1"]

    def gm_effective(self, w):
        """M1's gm with its drain-source admittance folded in, the cascode node swinging against it."""
        z_x = self.cascode(w)[2]
        return self.p["gm1"] / (1 + self.y_ds(w) * z_x)

    def gmb_effective(self, w):
        z_x = self.cascode(w)[2]
        return (self.p["gmb1"] + self.y_ds(w)) / (1 + self.y_ds(w) * z_x)

    def z_core(self, w):
        """Impedance into M1's inner gate: 1/(jw Cgs) + Z_s (1 + gm/(jw Cgs))."""
        z_cgs = 1 / (1j * w * self.p["cgs1"])
        return z_cgs + self.z_s(w) * (1 + self.gm_effective(w) * z_cgs)

    def pull_per_gate_volt(self, w):
        """J/v_g: the current that M1 and Cgd pull from the cascode node, per volt on the inner gate.

        v_gs/v_g = kappa = (1/(jw Cgs))/Z_core, v_s/v_g = 1 - kappa, and the channel carries
        what the source leg takes less the gate current: i_ch = v_s/Z_leg - v_g/Z_core.
        """
        p = self.p
        kappa = (1 / (1j * w * p["cgs1"])) / self.z_core(w)
        channel = (1 - kappa) / self.z_source_leg(w) - 1 / self.z_core(w)
        return channel - 1j * w * p["cgd1"]

    def miller(self, w):
        """Admittance that Cgd puts on the inner gate, the cascode node swinging as v_x = -J Z_x."""
        z_x = self.cascode(w)[2]
        gain_gx = -z_x * self.pull_per_gate_volt(w)
        return 1j * w * self.p["cgd1"] * (1 - gain_gx)

    def y_gate(self, w):
        """The gate node's shunts ahead of Rg: the gate feed and the wiring."""
        p = self.p
        return _at(p, "y_feed", w / (2 * math.pi)) + 1j * w * p["c_gate"]

    def y_inner_gate(self, w):
        """M1's own shunts behind Rg: Cgb and Cgd's Miller share."""
        return 1j * w * self.p["cgb1"] + self.miller(w)

    # --- input ------------------------------------------------------------------

    def input_sources(self, w, e=1.0):
        """Thevenin sources seen at each step of the input: after the pad, at in, after the block,
        at the gate, at the inner gate."""
        p = self.p
        f = w / (2 * math.pi)
        e1, z1 = _thevenin(e, p["source_ohm"], 1j * w * p["pad_f"])
        e2, z2 = _thevenin(e1, z1 + self.z_lg(w), 1j * w * p["c_in"])
        e3, z3 = e2, z2 + 1 / _at(p, "y_block", f)
        e4, z4 = _thevenin(e3, z3, self.y_gate(w))
        e5, z5 = _thevenin(e4, z4 + self.m1_gate_ohm, self.y_inner_gate(w))
        return (e1, z1), (e2, z2), (e3, z3), (e4, z4), (e5, z5)

    def zin(self, w):
        """Impedance into the pin, behind the pad."""
        p = self.p
        f = w / (2 * math.pi)
        z = self.m1_gate_ohm + 1 / (self.y_inner_gate(w) + 1 / self.z_core(w))
        z = 1 / (self.y_gate(w) + 1 / z)
        z = z + 1 / _at(p, "y_block", f)
        z = 1 / (1j * w * p["c_in"] + 1 / z)
        z = z + self.z_lg(w)
        return 1 / (1j * w * p["pad_f"] + 1 / z)

    def s11(self, w):
        z = self.zin(w)
        return (z - self.p["source_ohm"]) / (z + self.p["source_ohm"])

    def gate_voltage(self, w, e=1.0):
        *_, (e5, z5) = self.input_sources(w, e)
        return e5 * self.z_core(w) / (z5 + self.z_core(w))

    def divider(self, w):
        return self.cascode(w)[0]

    def drain_voltage(self, w, e=1.0):
        """v_d = -D J/(Y_d + g_out)."""
        divider, g_out, _ = self.cascode(w)
        pull = self.pull_per_gate_volt(w) * self.gate_voltage(w, e)
        return -divider * pull / (self.drain_admittance(w) + g_out)

    def s21(self, w):
        return 2 * self.tank_with_load(w)[1] * self.drain_voltage(w)

    # --- the matched-stage shortcut of the design review, finding R5 -------------

    def wt_effective(self, w):
        """wT as the gate node sees it: w |i_1/i_node|, with Cgd's Miller share and the gate's shunts, Rg aside.

        This is the wT for which wT Ls sets the real part of the match, so it is the one that the
        matched-stage formula takes.
        """
        z_cgs = 1 / (1j * w * self.p["cgs1"])
        shunts = self.y_gate(w) + self.y_inner_gate(w)
        return w * abs(self.gm_effective(w) * z_cgs / (1 + self.z_core(w) * shunts))

    def shortcut_gain_db(self, w):
        """GT = Gm^2 Rs Rp, with the matched Gm = wT/(2 w Rs); the cascode and the detuning left out.

        Written with the source's open-circuit voltage, GT = 4 Gm^2 Rs Rp eta, where Rp is the
        resistance that the loaded tank shows the drain at w and eta the share of its power that
        reaches the 50 ohm load.
        """
        p = self.p
        rs = p["source_ohm"]
        gm = self.wt_effective(w) / (2 * w * rs)
        y_in, transfer = self.tank_with_load(w)
        rp = 1 / y_in.real
        eta = abs(transfer) ** 2 / p["load_ohm"] / y_in.real
        return 10 * math.log10(4 * gm ** 2 * rs * rp * eta)

    # --- noise ------------------------------------------------------------------

    def noise_factor(self, w):
        """Noise factor, with each source carried to the input stage's current i_1."""
        p = self.p
        f = w / (2 * math.pi)
        kt = BOLTZMANN * (p["temperature_c"] + 273.15)
        (e1, z1), (e2, z2), (e3, z3), (e4, z4), (e5, z5) = self.input_sources(w)
        z_core = self.z_core(w)
        z_cgs = 1 / (1j * w * p["cgs1"])
        gm = self.gm_effective(w)
        z_s = self.z_s(w)
        # each input source reaches the inner gate, and its voltage sets J, the current pulled from
        # the cascode node; J per volt in series with the core
        t5 = self.pull_per_gate_volt(w) * z_core / (z5 + z_core)
        t4 = t5 * e5 / e4                           # per volt in series ahead of the inner gate, as Rg
        t3 = t4 * e4 / e3                           # per volt in series ahead of the gate node
        t1 = t3 * e3 / e1                           # per volt in series ahead of Lg, behind the pad
        t_source = t1 * e1                          # per volt of the source itself

        source = 4 * BOLTZMANN * REFERENCE_TEMPERATURE * p["source_ohm"] * abs(t_source) ** 2
        contributions = {
            "lg": 4 * kt * p["lg_ohm"] * abs(t1) ** 2,
            "block": 4 * kt * (1 / _at(p, "y_block", f)).real * abs(t3) ** 2,
            "feed": 4 * kt * _at(p, "y_feed", f).real * abs(t3 * z3) ** 2,
        }
        z_ls = p["ls_ohm"] + 1j * w * p["ls_h"]
        contributions["ls"] = 4 * kt * p["ls_ohm"] * abs(t5 * z_s / z_ls) ** 2
        contributions["m1_gate"] = 4 * kt * self.m1_gate_ohm * abs(t4) ** 2

        # M1: channel noise and induced gate noise, correlated
        s_id = p["sid1"]
        s_ig = 0.4 * s_id * (w * p["cgs1"] / p["gm1"]) ** 2
        t_nd = 1 - t5 * z_s
        t_ng = gm * z_cgs * ((1 + gm * z_s) * z_cgs / (z5 + z_core) - 1) * t5 / (gm * z_cgs / (z5 + z_core))
        correlation = 1j * p["c1"]
        contributions["m1"] = (abs(t_nd) ** 2 * s_id + abs(t_ng) ** 2 * s_ig
                               + 2 * (t_nd * np.conj(t_ng) * np.conj(correlation)).real * math.sqrt(s_id * s_ig))

        # cascode and the tank's loss, carried back through the cascode divider
        # a device on the tank side reaches the drain in the share 1 - D that the cascode node does
        # not return; m2c's noise only enters the node, so it reaches J in full
        divider = self.divider(w)
        contributions["m2"] = contributions["m2_gate"] = 0.0
        for device in self.on:
            share = abs((1 - divider) / divider) ** 2 if device in TANK_SIDE else 1.0
            contributions["m2"] += p[f"sid{device}"] * share
            contributions["m2_gate"] += (4 * kt * self.cascode_gate_ohm[device]
                                         * abs(self.gm2_effective(w, device)) ** 2 * share)
        y_in, transfer = self.tank_with_load(w)
        delivered = abs(transfer) ** 2 / p["load_ohm"]
        contributions["tank"] = 4 * kt * max(y_in.real - delivered, 0.0) / abs(divider) ** 2
        total = source + sum(contributions.values())
        return total / source, {name: value / source for name, value in contributions.items()}

    def nf_db(self, w):
        return 10 * math.log10(self.noise_factor(w)[0])

    # --- detector ---------------------------------------------------------------

    def det_out(self, dbm, w=2 * math.pi * 3e9):
        """det_out at an input level, from the detector block's transfer at the model's drain amplitude."""
        p = self.p
        amplitude = abs(self.drain_voltage(w, dbm_to_amplitude(dbm, p["source_ohm"])))
        levels = p["drain_amplitude_v"]
        if amplitude > levels[-1]:
            raise ValueError(f"{dbm} dBm gives {amplitude:.3f} V on the drain, beyond the detector block's "
                             f"{levels[-1]:.3f} V")
        squares = np.square(levels)
        return float(PchipInterpolator(squares, p["det_out_v"])(amplitude ** 2)), amplitude

    def rise_mv(self, low_dbm=-30, high_dbm=-20):
        return (self.det_out(high_dbm)[0] - self.det_out(low_dbm)[0]) * 1e3

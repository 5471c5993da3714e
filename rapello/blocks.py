"""Block simulations that give the model its parameters at one corner.

Each block is simulated on its own deck, which includes the corner's header
and the netlist of the cells that sign-off hands over ($SIGNOFF_HEADER and
$SIGNOFF_NETLIST): the extracted core where it is drawn, the tank and the
spirals as schematics. A core given as its schematic is flattened with the
extraction's net names (xstage_cascode for the net cascode of xstage). Every
run must end cleanly and leave every value that its parser looks for;
anything else raises, so the bench exits non-zero.

    stage     operating point of the whole macro at this corner, in the normal
              mode or in low gain; the op values of every finger of M1, M2a,
              M2b, M2c and the detector device, summed
    parts     admittance of each MIM capacitor and rppd size that the core
              uses, over the model's frequencies
    tank      two-port admittance of lna_tank from drain to rf_out
    detector  det_out of the core, test mode on, with its drain pin driven by
              a 3 GHz tone of a few amplitudes, read 50 ns after the tone starts;
              the quiescent point from the operating point
    macro     transistor S-parameters of the whole macro in either mode, for the comparison
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import detector, sparams
from .waves import read_rows, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

# the model's frequencies: 1 to 5 GHz in 20 MHz steps, 3 GHz on the grid
FREQUENCIES = np.linspace(1e9, 5e9, 201)
CARRIER = 3e9

# drain amplitudes of the detector block, volts; 0 is the quiescent reading
DRAIN_LEVELS = (0.0, 0.03, 0.12, 0.24, 0.42, 0.6)
TONE_START = 0.0
DETECTOR_READ = 50e-9
DETECTOR_WINDOW = 2e-9

# op values read for each finger; names as the kit's PSP model gives them
OP_VALUES = ("ids", "gm", "gmb", "gds", "cgs", "cgd", "cgb", "cgsol", "cgdol", "cjs", "cjd", "sid", "cigid")

# nets of the core that carry the signal; every other net is an AC ground
SIGNAL_NETS = ("in", "gate", "src", "xstage_cascode", "drain", "xdetector_gate")


class SimulationError(RuntimeError):
    pass


def ngspice(deck_path, folder):
    """Run one deck in batch mode in folder; a non-zero exit, an error line or a failed measure voids it."""
    log = Path(folder) / (Path(deck_path).stem + ".log")
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder,
                            capture_output=True, text=True)
    log.write_text(result.stdout + "\n--- stderr ---\n" + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or " error" in lowered and "error:" in lowered:
            raise SimulationError(f"{deck_path}: {line.strip()}")
        if "failed" in lowered and ("meas" in lowered or "simulation" in lowered):
            raise SimulationError(f"{deck_path}: {line.strip()}")
    return result.stdout


def printed_values(text, names):
    """Values that an ngspice print left as 'name = number'; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"{len(missing)} values not printed, first {missing[0]}")
    return {name: found[name.lower()] for name in names}


class CoreNetlist:
    """The core as sign-off hands it over, extracted or as its schematic: devices, parts and wiring capacitance.

    A device inside a subcircuit of the netlist is named by its path (xstage.xm1), as ngspice
    names it under the core, and a net inside it by the path and the net (xstage_cascode), as
    the extraction names it.
    """

    def __init__(self, text, cell="lna_core"):
        cells = self._cells(text)
        if cell not in cells:
            raise ValueError(f"no subcircuit {cell} in the netlist")
        self.devices = []     # (name, model, nets, parameters)
        self.wiring = {}      # (net, net) sorted -> farads, AC grounds merged to "ground"
        self._expand(cells, cell, "", {})
        if not self.devices:
            raise ValueError(f"the netlist has no devices in {cell}")

    @staticmethod
    def _cells(text):
        """Ports and element lines of every subcircuit in the netlist."""
        cells, current = {}, None
        for line in re.sub(r"\n\+", " ", text).splitlines():
            fields = line.split(";")[0].split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1].lower()
                cells[current] = ([field.lower() for field in fields[2:] if "=" not in field], [])
            elif keyword == ".ends":
                current = None
            elif current:
                cells[current][1].append(fields)
        return cells

    def _expand(self, cells, cell, path, ports):
        _, body = cells[cell]

        def net(name):
            name = name.lower()
            return ports.get(name, f"{path.replace('.', '_')}_{name}" if path else name)

        for fields in body:
            name = fields[0].lower()
            if name.startswith("x"):
                positional = [field for field in fields[1:] if "=" not in field]
                model = positional[-1].lower()
                nets = [net(n) for n in positional[:-1]]
                if model in cells:
                    self._expand(cells, model, f"{path}.{name}" if path else name,
                                 dict(zip(cells[model][0], nets)))
                    continue
                parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
                self.devices.append((f"{path}.{name}" if path else name, model, nets, parameters))
            elif name.startswith("c"):
                a, b = (self._signal(net(n)) for n in fields[1:3])
                if a != b:
                    key = tuple(sorted((a, b)))
                    self.wiring[key] = self.wiring.get(key, 0.0) + spice_number(fields[3])

    @staticmethod
    def _signal(net):
        net = net.lower()
        return net if net in SIGNAL_NETS else "ground"

    def mos(self, gate, channel):
        """Fingers whose gate is on net gate and whose channel joins the two nets of channel."""
        found = [name for name, model, nets, _ in self.devices
                 if model.startswith("sg13_lv_") and nets[1] == gate and set(nets[0:3:2]) == set(channel)]
        if not found:
            raise ValueError(f"no device with its gate on {gate} between {channel}")
        return found

    def parts(self, model, nets):
        """(w, l) of every instance of model between the two nets, in either order."""
        found = []
        for _, name, terminals, parameters in self.devices:
            if name == model and set(terminals[:2]) == set(nets):
                found.append((parameters["w"], parameters["l"]))
        if not found:
            raise ValueError(f"no {model} between {nets[0]} and {nets[1]}")
        return found

    def capacitance(self, a, b="ground"):
        return self.wiring.get(tuple(sorted((a, b))), 0.0)


def spice_number(text):
    """A SPICE number with its scale suffix, e.g. 0.59n or 12u, in SI units."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text.endswith("meg"):
        return float(text[:-3]) * 1e6
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def instance_value(path, instance, key):
    """A numeric parameter of one instance line in a committed netlist, in SI units.

    key "value" takes the fourth field, as of a capacitor line.
    """
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == instance:
            for field in fields[1:]:
                if field.lower().startswith(key + "="):
                    return spice_number(field.split("=", 1)[1])
            if key == "value" and len(fields) >= 4:
                return spice_number(fields[3])
    raise ValueError(f"{path}: no {key} on {instance}")


def spiral(name):
    """Inductance of xlg, xls or xlout as the macro places it."""
    return instance_value(ROOT / "circuits" / "rapello.sp", f"x{name}", "l")


def source_bus():
    """rsource_bus, which the macro places between the core's src and Ls."""
    return instance_value(ROOT / "circuits" / "rapello.sp", "rsource_bus", "value")


def _head(title):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            f".include {ROOT}/circuits/rapello.sp\n")


def _ac_sweep():
    return f"ac lin {len(FREQUENCIES)} {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}"


# --- stage: operating point of the macro, op values of the core's devices -----

def _gain_mode(gain_low):
    """The harness parameters, file suffix and title words of a block run in either gain mode."""
    return (" gain_from=1 gain_to=1", "_low", " in low gain") if gain_low else ("", "", "")


STAGE_DEVICES = {
    "m1": ("gate", ("src", "xstage_cascode")),
    "m2a": ("cas_gate", ("xstage_cascode", "drain")),
    "m2b": ("cas_gain", ("xstage_cascode", "drain")),
    "m2c": ("cas_dump", ("xstage_cascode", "vdd")),
    "detector": ("xdetector_gate", ("xdetector_sense", "vss")),
}
CORE = "xbench.xdut.xcore"


def stage(folder, core, gain_low=False):
    """Summed op values of M1, M2a, M2b, M2c and the detector device, and the macro's node voltages,
    in the normal mode or with gain_low high."""
    fingers = {role: core.mos(gate, channel) for role, (gate, channel) in STAGE_DEVICES.items()}
    names = []
    lines = []
    for role, members in fingers.items():
        for finger in members:
            vectors = [f"@n.{CORE}.{finger}.n{_model(core, finger)}[{value}]" for value in OP_VALUES]
            names += vectors
            lines.append("print " + " ".join(vectors))
    nodes = ["v(xbench.xdut.drain)", "v(xbench.vdd)", "v(xbench.xdut.src)"]
    names += nodes
    mode, suffix, title = _gain_mode(gain_low)
    name = "stage" + suffix
    deck = (_head("model block: operating point of the macro" + title)
            + f".include {ROOT}/benches/harness.sp\n"
            + "vsupply vdd_ext 0 {vdd}\nrsource rf_in 0 50\nrload rf_out 0 50\n"
            + f"xbench rf_in rf_out vdd_ext det_out harness{mode}\n"
            + ".control\nop\n" + "\n".join(lines) + "\nprint " + " ".join(nodes) + "\n.endc\n.end\n")
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    values = printed_values(ngspice(path, folder), names)

    result = {}
    for role, members in fingers.items():
        for value in OP_VALUES:
            total = sum(values[f"@n.{CORE}.{finger}.n{_model(core, finger)}[{value}]"] for finger in members)
            result[f"{role}_{value}"] = total / len(members) if value == "cigid" else total
        result[f"{role}_fingers"] = len(members)
    result["drain_v"] = values["v(xbench.xdut.drain)"]
    result["core_vdd_v"] = values["v(xbench.vdd)"]
    result["src_v"] = values["v(xbench.xdut.src)"]
    return result


def _model(core, finger):
    return next(model for name, model, _, _ in core.devices if name == finger)


# --- parts: MIM capacitors and rppd resistors at this corner --------------------

PART_NETS = {
    "block": ("cap_cmim", ("in", "gate")),
    "bypass": ("cap_cmim", ("cas_gate", "vss")),
    "bypass_gain": ("cap_cmim", ("cas_gain", "vss")),
    "bypass_dump": ("cap_cmim", ("cas_dump", "vss")),
    "couple": ("cap_cmim", ("xdetector_gate", "drain")),
    "feed": ("rppd", ("xbias_gate_switched", "gate")),
    "detector_bias": ("rppd", ("det_bias", "xdetector_gate")),
}


def parts(folder, core):
    """Admittance of each group of parts in PART_NETS, in parallel, over the model's frequencies."""
    instances = []
    for group, (model, nets) in PART_NETS.items():
        for index, (w, l) in enumerate(core.parts(model, nets)):
            terminals = f"p_{group}_{index} 0" + (" 0" if model == "rppd" else "")
            instances.append((group, index, f"x_{group}_{index} {terminals} {model} w={w} l={l}"))
    lines = [_head("model block: parts of the core")]
    for group, index, instance in instances:
        lines.append(f"v_{group}_{index} p_{group}_{index} 0 dc 0 ac 1")
        lines.append(instance)
    currents = " ".join(f"i(v_{group}_{index})" for group, index, _ in instances)
    lines += [".control", _ac_sweep(), f"wrdata parts.dat {currents}", ".endc", ".end", ""]
    path = Path(folder) / "parts.sp"
    path.write_text("\n".join(lines))
    ngspice(path, folder)

    frequency, vectors = _complex_wrdata(Path(folder) / "parts.dat", len(instances))
    _check_grid(frequency)
    result = {}
    for (group, _, _), current in zip(instances, vectors):
        # the source's current flows into its + node, so the part draws -i
        result[group] = result.get(group, 0) - current
    return result


def _complex_wrdata(path, count):
    """wrdata of complex vectors: a scale, real and imaginary column for each vector."""
    data = read_rows(path)
    if data.shape[1] != 3 * count:
        raise ValueError(f"{path}: {data.shape[1]} columns for {count} complex vectors")
    scale = data[:, 0]
    for k in range(count):
        if not np.array_equal(data[:, 3 * k], scale):
            raise ValueError(f"{path}: scale column {3 * k + 1} differs from column 1")
    return scale, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def _check_grid(frequency):
    if len(frequency) != len(FREQUENCIES) or not np.allclose(frequency, FREQUENCIES, rtol=1e-9):
        raise ValueError("a block's frequencies are not the model's")


# --- tank: two-port from drain to rf_out ----------------------------------------

def _two_port(folder, name, title, circuit):
    """Run circuit with port 1 and port 2 in place over the model's frequencies; its 2-port data."""
    deck = (_head(title) + circuit
            + f".csparam Rbase=50\n.control\nsp lin {len(FREQUENCIES)} {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}\n"
            + f"wrs2p {name}.s2p\n.endc\n.end\n")
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    ngspice(path, folder)
    network = sparams.read(Path(folder) / f"{name}.s2p")
    _check_grid(network.f)
    return network


def tank(folder, vdd):
    """Y-parameters of lna_tank with the macro's lout, drain as port 1 and rf_out as port 2, its supply pin held."""
    network = _two_port(folder, "tank", "model block: output tank",
                        f"vsupply vdd 0 {vdd}\nvport1 drain 0 dc {vdd} ac 1 portnum 1 z0 50\n"
                        "vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50\n"
                        f"xlout feed drain spiral l={spiral('lout'):g}\nxtank drain feed rf_out vdd 0 lna_tank\n")
    y = network.y
    return {"y11": y[:, 0, 0], "y12": y[:, 0, 1], "y21": y[:, 1, 0], "y22": y[:, 1, 1]}


# --- detector: det_out against drain amplitude ------------------------------------

def detector_transfer(folder, drain_v, core_vdd):
    """det_out of the core, test mode on, read 50 ns after a tone of each amplitude starts on the drain pin.

    The quiescent point is the operating point, because with no tone det_out
    does not move; each other level is one transient from the operating point.
    """
    stop = TONE_START + DETECTOR_READ + 0.5e-9
    runs = ["op", "print v(det_out)"]
    for index, amplitude in enumerate(DRAIN_LEVELS):
        if amplitude:
            runs += [f"alterparam amplitude={amplitude}", "reset",
                     f"tran 2p {stop:g} 0 5p", f"wrdata detector_{index}.dat v(det_out)"]
    deck = (_head("model block: detector transfer")
            + f".param amplitude=0\nvsupply vdd 0 {core_vdd}\n"
            + f"vdrain drain 0 dc {drain_v} sin({drain_v} {{amplitude}} {CARRIER:g} {TONE_START:g})\n"
            + f"iiref vdd iref dc 100u\nrsource in_pad 0 50\nxlg in_pad in spiral l={spiral('lg'):g}\n"
            + f"rsource_bus src src_bus {source_bus():g}\nxls src_bus 0 spiral l={spiral('ls'):g}\n"
            + "rtester det_out 0 10meg\nctester det_out 0 2p\n"
            + "xcore in src drain vdd 0 iref vdd 0 vdd det_out lna_core\n"
            + ".control\n" + "\n".join(runs) + "\n.endc\n.end\n")
    path = Path(folder) / "detector.sp"
    path.write_text(deck)
    quiescent = printed_values(ngspice(path, folder), ["v(det_out)"])["v(det_out)"]
    readings = []
    for index, amplitude in enumerate(DRAIN_LEVELS):
        if not amplitude:
            readings.append(quiescent)
            continue
        time, (output,) = read_wrdata(Path(folder) / f"detector_{index}.dat")
        readings.append(detector.value_at(time, output, TONE_START + DETECTOR_READ, DETECTOR_WINDOW))
    return {"drain_amplitude_v": list(DRAIN_LEVELS), "det_out_v": readings}


# --- macro: transistor S-parameters -------------------------------------------------

def macro(folder, gain_low=False):
    """S-parameters of the whole macro in its harness, test mode off, over the model's frequencies."""
    mode, suffix, title = _gain_mode(gain_low)
    return _two_port(folder, "macro" + suffix, "model comparison: the macro on transistors" + title,
                     f".include {ROOT}/benches/harness.sp\n"
                     "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50\nvport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50\n"
                     f"vsupply vdd_ext 0 {{vdd}}\nxbench rf_in rf_out vdd_ext det_out harness{mode}\n")

import json
import math

import numpy as np
import pytest

from rapello import blocks
from rapello.model import (M1_GATE_OHM, M2A_GATE_OHM, M2C_GATE_OHM, OPERATING, Macro, dbm_to_amplitude,
                           load_parameters, save_parameters)

FREQUENCIES = np.linspace(1e9, 5e9, 5)
SERIES_OHM = 10.0       # the known network's output: 10 ohm in series to the 50 ohm load
FINGERS = {"2a": 12, "2b": 38, "2c": 38}


def known_network(gm=0.1, cgs=1e-12, lg=4.5e-9, ls=0.5e-9):
    """An ideal series RLC input (Lg, Cgs, wT Ls) and a resistive load, every parasitic zero.

    The cascode is ideal (gm of 1e6 S over its 50 fingers, far above everything at its node)
    and the tank is 10 ohm in series from the drain to the 50 ohm load, so the drain sees 60 ohm.
    Both modes have the same operating point.
    """
    flat = lambda value: np.full(len(FREQUENCIES), value, dtype=complex)
    parameters = {
        "source_ohm": 50.0, "load_ohm": 50.0, "pad_f": 0.0, "mixer_f": 0.0,
        "lg_h": lg, "lg_ohm": 0.0, "ls_h": ls, "ls_ohm": 0.0, "temperature_c": 16.85,
        "gm1": gm, "gmb1": 0.0, "gds1": 0.0, "c_ds1": 0.0, "cgs1": cgs, "cgd1": 0.0, "cgb1": 0.0,
        "sid1": 4 * 1.380649e-23 * 290 * gm, "c1": 0.0,
        "c_in": 0.0, "c_gate": 0.0, "c_src": 0.0, "c_x": 0.0, "c_drain": 0.0, "c_drain_x": 0.0,
        "frequency_hz": FREQUENCIES,
        "y_block": flat(1e6), "y_feed": flat(0), "y_bypass": flat(1e6), "y_bypass_gain": flat(1e6),
        "y_bypass_dump": flat(1e6), "y_detector": flat(0),
        "tank_y11": flat(1 / SERIES_OHM), "tank_y12": flat(-1 / SERIES_OHM),
        "tank_y21": flat(-1 / SERIES_OHM), "tank_y22": flat(1 / SERIES_OHM),
        "drain_amplitude_v": np.array([0.0, 0.1, 0.2, 0.4]),
        "det_out_v": np.array([0.1, 0.11, 0.14, 0.26]),
    }
    for device, fingers in FINGERS.items():
        parameters.update({f"gm{device}": 1e6 * fingers / 50, f"gmb{device}": 0.0, f"gds{device}": 0.0,
                           f"cgs{device}": 0.0, f"sid{device}": 0.0})
    parameters.update({f"low_{key}": parameters[key] for key in OPERATING})
    return parameters


def expected(parameters, w):
    """Zin and S21 of the known network by hand."""
    p = parameters
    wt = p["gm1"] / p["cgs1"]
    zin = 1j * w * (p["lg_h"] + p["ls_h"]) + 1 / (1j * w * p["cgs1"]) + wt * p["ls_h"]
    i_g = 1 / (p["source_ohm"] + zin)
    i_d = p["gm1"] * i_g / (1j * w * p["cgs1"])
    v_out = -i_d * p["load_ohm"]          # all of i_d flows through the series resistor into the load
    return zin, 2 * v_out


def resonance(parameters):
    return 1 / math.sqrt((parameters["lg_h"] + parameters["ls_h"]) * parameters["cgs1"])


def test_known_network_zin_and_s21():
    parameters = known_network()
    model = Macro(parameters, gate_resistance=False)
    for w in (resonance(parameters), 2 * math.pi * 2.5e9, 2 * math.pi * 3.5e9):
        zin, s21 = expected(parameters, w)
        assert model.zin(w) == pytest.approx(zin, rel=1e-4)
        assert model.s21(w) == pytest.approx(s21, rel=1e-4)


def test_known_network_match_is_wt_ls():
    # at resonance the real part is wT Ls = 50 ohm, positive, and S11 vanishes
    parameters = known_network()
    model = Macro(parameters, gate_resistance=False)
    w0 = resonance(parameters)
    assert model.zin(w0).real == pytest.approx(50.0, rel=1e-4)
    assert abs(model.zin(w0).imag) < 1e-3
    assert abs(model.s11(w0)) < 1e-4


def test_known_network_gain_catches_factor_of_two():
    # S21 at resonance: 2 * 50 ohm * gm/(w0 Cgs) / 100 ohm; twice gm is 6 dB more, not equal
    parameters = known_network()
    w0 = resonance(parameters)
    reference = abs(Macro(parameters, gate_resistance=False).s21(w0))
    assert reference == pytest.approx(100 * (parameters["gm1"] / parameters["cgs1"] / w0) / 100, rel=1e-4)
    doubled = dict(parameters, gm1=2 * parameters["gm1"])
    assert abs(Macro(doubled, gate_resistance=False).s21(w0)) != pytest.approx(reference, rel=0.05)


def test_review_r5_real_part_of_60_ohm_reads_0_8_db_below_matched():
    # wT Ls = 60 ohm: Gm = wT/(w0 |Rs + Zin|) is 100/110 of the matched wT/(2 w0 Rs)
    parameters = known_network(gm=0.12)
    model = Macro(parameters, gate_resistance=False)
    w0 = resonance(parameters)
    assert model.zin(w0).real == pytest.approx(60.0, rel=1e-4)
    model_db = 20 * math.log10(abs(model.s21(w0)))
    assert model.shortcut_gain_db(w0) - model_db == pytest.approx(20 * math.log10(110 / 100), abs=0.01)
    assert model.shortcut_gain_db(w0) - model_db == pytest.approx(0.83, abs=0.01)


def test_noise_of_a_lossless_input_is_the_channel_alone():
    # no loss anywhere: the noise factor is 1 plus M1's channel share, positive and finite
    parameters = known_network()
    model = Macro(parameters, gate_resistance=False)
    factor, shares = model.noise_factor(resonance(parameters))
    assert factor > 1
    assert shares["lg"] == 0 and shares["ls"] == 0 and shares["feed"] == 0
    assert factor == pytest.approx(1 + sum(shares.values()), rel=1e-9)


def test_gate_resistance_adds_to_the_real_part_of_the_match():
    # Re(Zin) = Rg + wT Ls at resonance, with Rl zero, and Gm falls as 1/|Rs + Zin|
    parameters = known_network()
    w0 = resonance(parameters)
    model, bare = Macro(parameters), Macro(parameters, gate_resistance=False)
    assert model.zin(w0).real == pytest.approx(50.0 + M1_GATE_OHM, abs=1e-5)
    assert abs(model.s21(w0) / bare.s21(w0)) == pytest.approx(100 / (100 + M1_GATE_OHM), rel=1e-6)


def test_gate_resistance_noise_is_rg_over_rs():
    # in series with the 290 K source and nothing between them, Rg adds exactly Rg/Rs
    parameters = known_network()
    _, shares = Macro(parameters).noise_factor(resonance(parameters))
    assert shares["m1_gate"] == pytest.approx(M1_GATE_OHM / parameters["source_ohm"], rel=1e-9)
    _, bare = Macro(parameters, gate_resistance=False).noise_factor(resonance(parameters))
    assert bare["m1_gate"] == 0 and bare["m2_gate"] == 0


def test_cascode_gate_resistance_is_in_series_with_the_bypass():
    # each device's own gate resistance and its own gate's bypass
    flat = lambda value: np.full(len(FREQUENCIES), value, dtype=complex)
    parameters = dict(known_network(), gm2a=0.012, cgs2a=0.05e-12, gm2c=0.038, cgs2c=0.15e-12,
                      y_bypass=flat(0.2j), y_bypass_dump=flat(0.3j))
    w = 2 * math.pi * 3e9
    model = Macro(parameters)
    expected_m2a = 0.012 / (1 + 1j * w * 0.05e-12 * (M2A_GATE_OHM + 1 / 0.2j))
    expected_m2c = 0.038 / (1 + 1j * w * 0.15e-12 * (M2C_GATE_OHM + 1 / 0.3j))
    assert model.gm2_effective(w, "2a") == pytest.approx(expected_m2a, rel=1e-12)
    assert model.gm2_effective(w, "2c") == pytest.approx(expected_m2c, rel=1e-12)


def test_low_gain_steps_s21_by_the_finger_ratio():
    # equal fingers on an ideal cascode node: only m2a's 12 of the 50 on fingers reach the tank,
    # with the input unchanged, so S21 falls by exactly 50/12 and keeps its sign
    parameters = known_network()
    normal, low = Macro(parameters, gate_resistance=False), Macro(parameters, gate_resistance=False, mode="low")
    for w in (resonance(parameters), 2 * math.pi * 3e9):
        assert normal.divider(w) == pytest.approx(1.0, rel=1e-9)
        assert low.divider(w) == pytest.approx(12 / 50, rel=1e-9)
        assert low.s21(w) / normal.s21(w) == pytest.approx(12 / 50, rel=1e-6)
        assert low.zin(w) == pytest.approx(normal.zin(w), rel=1e-9)
    step = 20 * math.log10(abs(normal.s21(2 * math.pi * 3e9) / low.s21(2 * math.pi * 3e9)))
    assert step == pytest.approx(12.396, abs=1e-3)


def test_low_gain_share_with_the_dump_device_carrying_only_its_body_term():
    # gm of m2c zero: the node holds gm2a + gmb2a + gmb2c, of which m2a's part reaches the tank
    parameters = dict(known_network(), low_gm2a=0.1, low_gmb2a=0.02, low_gm2c=0.0, low_gmb2c=0.03)
    w = 2 * math.pi * 3e9
    low = Macro(parameters, gate_resistance=False, mode="low")
    assert low.divider(w) == pytest.approx(0.12 / 0.15, rel=1e-9)

    # m2b carries the normal mode's operating point only: its low-gain gm is off, whatever its value
    assert Macro(dict(parameters, low_gm2b=5.0), gate_resistance=False, mode="low").divider(w) == pytest.approx(
        0.12 / 0.15, rel=1e-9)


def test_low_gain_dump_device_gds_loads_the_cascode_node():
    # m2c's gds goes to an AC ground: D = gm2a/(gm2a + gm2c + gds2c)
    parameters = dict(known_network(), low_gm2a=0.1, low_gm2c=0.3, low_gds2c=0.1)
    low = Macro(parameters, gate_resistance=False, mode="low")
    assert low.divider(2 * math.pi * 3e9) == pytest.approx(0.1 / 0.5, rel=1e-9)


def test_low_gain_reads_its_own_operating_point():
    # a low-gain M1 of twice the gm changes the low mode only
    parameters = dict(known_network(), low_gm1=0.2)
    w = resonance(parameters)
    assert Macro(parameters, mode="low").zin(w).real == pytest.approx(100.0 + M1_GATE_OHM, abs=1e-5)
    assert Macro(parameters).zin(w).real == pytest.approx(50.0 + M1_GATE_OHM, abs=1e-5)


def test_low_gain_dump_noise_reaches_the_input_current_in_full():
    # m2c's channel noise enters the cascode node only; m2a's returns through the node as (1 - D)/D
    sid = 1e-22
    parameters = dict(known_network(), low_sid2a=sid, low_sid2c=sid, low_gm2a=0.1, low_gm2c=0.3)
    w = resonance(parameters)
    _, low = Macro(parameters, gate_resistance=False, mode="low").noise_factor(w)
    _, dump = Macro(dict(parameters, low_sid2a=0.0), gate_resistance=False, mode="low").noise_factor(w)
    _, tank_side = Macro(dict(parameters, low_sid2c=0.0), gate_resistance=False, mode="low").noise_factor(w)
    assert tank_side["m2"] / dump["m2"] == pytest.approx(((1 - 0.25) / 0.25) ** 2, rel=1e-9)
    assert low["m2"] == pytest.approx(dump["m2"] + tank_side["m2"], rel=1e-12)


def test_unknown_mode_fails():
    with pytest.raises(ValueError, match="mode"):
        Macro(known_network(), mode="high")


def test_detector_reads_its_transfer_at_the_drain_amplitude():
    parameters = known_network()
    model = Macro(parameters)
    w = 2 * math.pi * 3e9
    output, amplitude = model.det_out(-30, w)
    assert amplitude == pytest.approx(abs(model.drain_voltage(w, dbm_to_amplitude(-30))), rel=1e-9)
    assert 0.1 < output < 0.26
    with pytest.raises(ValueError):
        model.det_out(10, w)


def test_amplitude_of_minus_30_dbm_is_20_mv():
    assert dbm_to_amplitude(-30) == pytest.approx(0.02, rel=1e-6)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    save_parameters(known_network(), path)
    read = load_parameters(path)
    w = 2 * math.pi * 3e9
    assert Macro(read).s21(w) == pytest.approx(Macro(known_network()).s21(w), rel=1e-12)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_parameters(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    save_parameters(known_network(), path)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(ValueError):
        load_parameters(path)


def test_parameter_file_with_a_missing_key_fails(tmp_path):
    path = tmp_path / "parameters.json"
    save_parameters(known_network(), path)
    data = json.loads(path.read_text())
    del data["cgs1"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="cgs1"):
        load_parameters(path)


def test_parameter_file_with_text_for_a_number_fails(tmp_path):
    path = tmp_path / "parameters.json"
    save_parameters(known_network(), path)
    data = json.loads(path.read_text())
    data["gm1"] = "0.1"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="gm1"):
        load_parameters(path)


def test_parameter_file_with_a_short_spectrum_fails(tmp_path):
    path = tmp_path / "parameters.json"
    save_parameters(known_network(), path)
    data = json.loads(path.read_text())
    data["tank_y21"] = data["tank_y21"][:-1]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="tank_y21"):
        load_parameters(path)


def test_core_netlist_finds_fingers_parts_and_wiring(cases):
    core = blocks.CoreNetlist((cases / "core_netlist.spice").read_text())
    assert sorted(core.mos("gate", ("src", "xstage_cascode"))) == ["x1", "x2"]
    assert core.parts("cap_cmim", ("in", "gate")) == [("41u", "41u"), ("41u", "41u")]
    # wiring to any net that carries no signal is merged into ground
    assert core.capacitance("gate") == pytest.approx(3e-15)
    assert core.capacitance("src", "xstage_cascode") == pytest.approx(2e-15)


def test_core_netlist_flattens_a_schematic_with_the_extraction_names():
    text = """* a small hierarchical core
.subckt stage in gate cas_gate cas_dump drain vdd vss
xm1 cascode gate vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xm2a drain cas_gate cascode vss sg13_lv_nmos w=5u l=0.13u ng=1
xm2c vdd cas_dump cascode vss sg13_lv_nmos w=5u l=0.13u ng=1 ; on in low gain
xbypass cas_dump vss cap_cmim w=41u l=41u
.ends stage
.subckt bias cas_gate vss
xfilter switched cas_gate vss rppd w=0.5u l=17u b=0
.ends bias
.subckt core in drain vdd vss
xstage in gate cas_gate cas_dump drain vdd vss stage
xbias cas_gate vss bias
.ends core
"""
    core = blocks.CoreNetlist(text, cell="core")
    assert core.mos("cas_gate", ("xstage_cascode", "drain")) == ["xstage.xm2a"]
    assert core.mos("cas_dump", ("xstage_cascode", "vdd")) == ["xstage.xm2c"]
    assert core.parts("cap_cmim", ("cas_dump", "vss")) == [("41u", "41u")]
    assert core.parts("rppd", ("xbias_switched", "cas_gate")) == [("0.5u", "17u")]


def test_core_netlist_without_the_cell_fails(cases):
    with pytest.raises(ValueError):
        blocks.CoreNetlist((cases / "core_netlist.spice").read_text(), cell="nokit_core")



def detector_block(monkeypatch, folder, stop=50.5e-9, printed="v(det_out) = 7.700000e-02\n", damage=None,
                   written=blocks.DRAIN_LEVELS):
    """Run blocks.detector_transfer against a stand-in for ngspice.

    The stand-in steps det_out from 77 mV to 77 mV + amplitude^2 / 1 V when
    the tone starts. damage(text) rewrites the file of the 0.12 V level, and
    only the levels in written leave a file.
    """
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")

    def simulate(path, run_folder):
        deck = path.read_text()
        assert "\nop\nprint v(det_out)\n" in deck
        time = np.arange(0.0, stop + 2.5e-12, 5e-12)
        for index, amplitude in enumerate(blocks.DRAIN_LEVELS[1:], start=1):
            assert f"alterparam amplitude={amplitude}\nreset\ntran 2p 5.05e-08 0 5p\n" in deck
            output = np.where(time > blocks.TONE_START, 0.077 + amplitude ** 2, 0.077)
            text = "".join(f" {t: .8e}  {v: .8e} \n" for t, v in zip(time, output))
            if damage and amplitude == 0.12:
                text = damage(text)
            if amplitude in written:
                (run_folder / f"detector_{index}.dat").write_text(text)
        return printed

    monkeypatch.setattr(blocks, "ngspice", simulate)
    folder.mkdir(exist_ok=True)
    return blocks.detector_transfer(folder, 1.0, 1.2)


def test_detector_block_takes_its_quiescent_point_from_the_operating_point(monkeypatch, tmp_path):
    values = detector_block(monkeypatch, tmp_path)
    assert values["drain_amplitude_v"] == list(blocks.DRAIN_LEVELS)
    assert values["det_out_v"][0] == pytest.approx(0.077, abs=1e-9)
    assert not (tmp_path / "detector_0.dat").exists()
    for amplitude, reading in zip(blocks.DRAIN_LEVELS[1:], values["det_out_v"][1:]):
        assert reading == pytest.approx(0.077 + amplitude ** 2, abs=1e-9)


def test_detector_block_needs_its_operating_point(monkeypatch, tmp_path):
    with pytest.raises(blocks.SimulationError):
        detector_block(monkeypatch, tmp_path, printed="no operating point\n")


def test_detector_block_needs_every_file(monkeypatch, tmp_path):
    with pytest.raises(ValueError):
        detector_block(monkeypatch, tmp_path / "garbled", damage=lambda text: text.replace("e-", "x-", 1))
    with pytest.raises(ValueError):
        detector_block(monkeypatch, tmp_path / "empty", damage=lambda text: "")
    with pytest.raises(FileNotFoundError):
        detector_block(monkeypatch, tmp_path / "missing", damage=None, written=blocks.DRAIN_LEVELS[:-1])


def test_detector_block_run_must_reach_its_reading(monkeypatch, tmp_path):
    # the 50 ns reading lies beyond a run that stops at 49 ns
    with pytest.raises(ValueError):
        detector_block(monkeypatch, tmp_path, stop=49e-9)

"""Bench figures from the files that each deck leaves in its run folder.

Usage: python3 -m rapello.figures BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Figures are printed as "name = value", and
any file that is missing or cannot be read ends the run with an error.
"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import detector, fourier, noise, sparams
from .waves import read_wrdata

CARRIER = 3e9
BAND = (2.9e9, 3.1e9)
STABILITY_BAND = (0.1e9, 12e9)
ESTIMATE = Path("build/sizing/estimate.json")
DETECTOR_READ = 50e-9
DETECTOR_WINDOW = 2e-9
GATE_WINDOW = 20e-9
IIP3_TONES = (2.98e9, 3.02e9)
IIP3_SETTLE = 10e-9
IIP3_WINDOW = 50e-9
MODE_FINAL_WINDOW = 100e-9
MODE_STATE_MIN = 1.5e-6


def s_parameters(folder, corner=None, estimate_path=ESTIMATE):
    off = sparams.read(folder / "sp_off.s2p")
    on = sparams.read(folder / "sp_on.s2p")
    s21_off = sparams.s21_db(off, CARRIER)
    stability = [sparams.k_min(network, *STABILITY_BAND) for network in (off, on)]
    result = {
        "s21_db": s21_off,
        "s11_db": max(sparams.worst_s11_db(network, *BAND) for network in (off, on)),
        "s11_min_ghz": sparams.s11_min_frequency(off, 2.5e9, 3.5e9) / 1e9,
        "k_min": min(entry.k for entry in stability),
        "delta_max": max(entry.delta for entry in stability),
        "test_shift_db": abs(sparams.s21_db(on, CARRIER) - s21_off),
    }

    # low gain: the step against the normal mode with test mode off, the match and the stability
    low = sparams.read(folder / "sp_low.s2p")
    low_stability = sparams.k_min(low, *STABILITY_BAND)
    result.update({
        "low_s21_db": sparams.s21_db(low, CARRIER),
        "gain_step_db": s21_off - sparams.s21_db(low, CARRIER),
        "low_s11_db": sparams.worst_s11_db(low, *BAND),
        "low_k_min": low_stability.k,
        "low_delta_max": low_stability.delta,
    })

    # the sizing estimate exists for the typical corner only
    if corner == "tt":
        estimate = json.loads(Path(estimate_path).read_text())
        s11 = sparams.s_at(off, CARRIER)[0, 0]
        zin = 50 * (1 + s11) / (1 - s11)
        result["sizing_error_db"] = abs(s21_off - estimate["s21_db"])
        result["zin_error_ohm"] = abs(zin - complex(estimate["zin_real"], estimate["zin_imag"]))
    return result


def noise_figure(folder):
    return {"nf_db": noise.noise_figure_at(folder / "noise.dat", CARRIER),
            "low_nf_db": noise.noise_figure_at(folder / "noise_low.dat", CARRIER)}


def tone_start(time, source):
    """First sample at which the source has left zero."""
    moving = np.flatnonzero(np.abs(source) > 0)
    if len(moving) == 0 or moving[0] == 0:
        raise ValueError("the source never starts, or starts before the first sample")
    return float(time[moving[0] - 1])


def transient_gain(folder, settle_periods=20, read_periods=20):
    """Output amplitude into the load over the source's open-circuit amplitude, as transducer gain.

    The window starts settle_periods carrier periods after the tone starts
    and holds read_periods periods.
    """
    time, (output, source) = read_wrdata(folder / "tran.dat")
    start = tone_start(time, source) + settle_periods / CARRIER
    window = (start, start + read_periods / CARRIER)
    delivered = fourier.amplitude(time, output, CARRIER, *window)
    available = fourier.amplitude(time, source, CARRIER, *window) / 2
    return {"gain_db": 20 * math.log10(delivered / available)}


def detector_readings(folder, delay):
    """det_out of the two detector runs, delay after their tones start, and the gate's coupling.

    Each file holds v(det_out), v(drain), the square-law gate and v(emf). The
    gate ratio is the 3 GHz amplitude at the square-law gate over that at the
    drain, in the high run, over the GATE_WINDOW before the reading.
    """
    low = read_wrdata(folder / "detector_low.dat")
    high = read_wrdata(folder / "detector_high.dat")
    start = tone_start(low[0], low[1][3])
    if abs(tone_start(high[0], high[1][3]) - start) > 10e-12:
        raise ValueError("the two detector runs start their tones at different times")
    t_read = start + delay
    low_out = detector.value_at(low[0], low[1][0], t_read, DETECTOR_WINDOW)
    high_out = detector.value_at(high[0], high[1][0], t_read, DETECTOR_WINDOW)
    label = f"{delay * 1e9:.0f}ns"
    time, (_, drain, gate, _) = high
    return {
        f"det_low_{label}_mv": low_out * 1e3,
        f"det_high_{label}_mv": high_out * 1e3,
        f"rise_{label}_mv": (high_out - low_out) * 1e3,
        "gate_ratio": (fourier.amplitude(time, gate, CARRIER, t_read - GATE_WINDOW, t_read)
                       / fourier.amplitude(time, drain, CARRIER, t_read - GATE_WINDOW, t_read)),
    }


def detector_rise(folder):
    """The detector row's figures: det_out read DETECTOR_READ after each tone starts, and their rise."""
    result = detector_readings(folder, DETECTOR_READ)
    result["rise_mv"] = result[f"rise_{DETECTOR_READ * 1e9:.0f}ns_mv"]
    return result


def intercept(folder, tones=IIP3_TONES, settle=IIP3_SETTLE, window_length=IIP3_WINDOW):
    """Input third-order intercept from one two-tone level; iip3.dat holds v(rf_out) and v(emf).

    The window starts settle after the tones start and holds window_length.
    The tones, their third-order products and every other mixing product lie
    on a grid of 1/window_length, so each one's bin is read without leakage
    from the others.
    """
    lower, upper = tones
    products = (2 * lower - upper, 2 * upper - lower)
    for frequency in (*tones, *products):
        if abs(frequency * window_length - round(frequency * window_length)) > 1e-6:
            raise ValueError(f"{frequency:g} Hz is not a whole number of periods in {window_length:g} s")
    time, (output, source) = read_wrdata(folder / "iip3.dat")
    start = tone_start(time, source) + settle
    window = (start, start + window_length)
    fundamental = sum(fourier.amplitude(time, output, tone, *window) for tone in tones) / 2
    distortion = sum(fourier.amplitude(time, output, product, *window) for product in products) / 2
    drive = sum(fourier.amplitude(time, source, tone, *window) for tone in tones) / 2

    # available power of each tone: half the open-circuit amplitude, into 50 ohm
    input_dbm = 10 * math.log10((drive / 2) ** 2 / (2 * 50) / 1e-3)
    return {"iip3_dbm": input_dbm + 20 * math.log10(fundamental / distortion) / 2,
            "tone_dbm": input_dbm}


def toggles(time, control):
    """Times at which a logic control crosses half its swing, with the level it goes to (True for high)."""
    middle = (control.min() + control.max()) / 2
    if control.max() - control.min() < 0.5:
        raise ValueError("the control never switches")
    high = control > middle
    edges = np.flatnonzero(high[1:] != high[:-1])
    return [(float(time[k + 1]), bool(high[k + 1])) for k in edges]


def settling(time, wave, start, end, tolerance, final_window=MODE_FINAL_WINDOW):
    """Time from start until wave stays within tolerance of its final value, the mean of the last
    final_window before end; a wave still outside at the final window's start reads end - start."""
    final_at = (time >= end - final_window) & (time < end)
    if not final_at.any():
        raise ValueError("no samples in the final window")
    final = float(wave[final_at].mean())
    inside = (time >= start) & (time < end)
    outside = np.flatnonzero(inside & (np.abs(wave - final) > tolerance(final)))
    return final, (float(time[outside[-1]]) - start if len(outside) else 0.0)


def mode_change(folder, final_window=MODE_FINAL_WINDOW):
    """Settling after each gain_low toggle: M1's current and cas_gate within 1% of their final values,
    and the switched cascode gates within 1% of their on-level, with cas_gate's largest excursion.

    mode_change.dat holds M1's current, cas_gate, cas_gain, cas_dump and gain_low; each state is read
    from its toggle to the next one, or to the end of the run.
    """
    time, (m1, cas_gate, gain_gate, dump_gate, control) = read_wrdata(folder / "mode_change.dat")
    edges = toggles(time, control)
    if [low for _, low in edges] != [True, False]:
        raise ValueError("the run must hold one rise of gain_low and one fall")
    bounds = [t for t, _ in edges] + [float(time[-1])]
    if min(b - a for a, b in zip(bounds, bounds[1:])) < MODE_STATE_MIN:
        raise ValueError("a state is shorter than the settling it must show")
    before_first = time < bounds[0]
    normal = {"m1": float(m1[before_first][-1]), "cas_gate": float(cas_gate[before_first][-1])}

    # each switched gate's on-level: its larger final value of the two states
    def final(wave, end):
        return float(wave[(time >= end - final_window) & (time < end)].mean())

    on_level = {name: max(final(wave, bounds[1]), final(wave, bounds[2]))
                for name, wave in (("cas_gain", gain_gate), ("cas_dump", dump_gate))}
    result = {}
    for (start, low), end in zip(edges, bounds[1:]):
        mode = "low" if low else "normal"
        waves = {"m1": (m1, lambda f: 0.01 * abs(f)), "cas_gate": (cas_gate, lambda f: 0.01 * abs(f)),
                 "cas_gain": (gain_gate, lambda f: 0.01 * on_level["cas_gain"]),
                 "cas_dump": (dump_gate, lambda f: 0.01 * on_level["cas_dump"])}
        times = {}
        for name, (wave, tolerance) in waves.items():
            level, times[name] = settling(time, wave, start, end, tolerance, final_window)
            if name == "m1" and low:
                result["m1_shift_pct"] = (level / normal["m1"] - 1) * 100
        window = (time >= start) & (time < end)
        result[f"to_{mode}_settle_us"] = max(times.values()) * 1e6
        result[f"to_{mode}_m1_settle_us"] = times["m1"] * 1e6
        result[f"to_{mode}_cas_gate_mv"] = float(np.abs(cas_gate[window] - normal["cas_gate"]).max()) * 1e3
    result["settle_us"] = max(result["to_low_settle_us"], result["to_normal_settle_us"])
    result["cas_gate_excursion_mv"] = max(result["to_low_cas_gate_mv"], result["to_normal_cas_gate_mv"])
    return result


def report(bench, values):
    """Print each figure as "name = value" for sign-off; a figure that is not finite ends the run."""
    for name, value in values.items():
        if not math.isfinite(value):
            sys.exit(f"{bench}: {name} is {value}")
        print(f"{name} = {value:.6g}")


def main(arguments):
    if not 1 <= len(arguments) <= 2:
        sys.exit(__doc__)
    bench = arguments[0]
    folder = Path(arguments[1] if len(arguments) == 2 else os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER")
    if bench == "sp":
        values = s_parameters(folder, corner)
    elif bench == "noise":
        values = noise_figure(folder)
    elif bench == "tran":
        values = transient_gain(folder)
    elif bench == "detector":
        values = detector_rise(folder)
    elif bench == "iip3":
        values = intercept(folder)
    elif bench == "mode":
        values = mode_change(folder)
    else:
        sys.exit(f"no figures for bench {bench}")
    report(bench, values)


if __name__ == "__main__":
    main(sys.argv[1:])

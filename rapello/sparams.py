from pathlib import Path
from typing import NamedTuple

import numpy as np
import skrf


class Stability(NamedTuple):
    k: float
    delta: float
    frequency: float


def _check_touchstone(path):
    options = 0
    frequencies = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("!", 1)[0].strip()
            if not text:
                continue
            if text.startswith("#"):
                options += 1
                continue
            fields = text.split()
            if len(fields) != 9:
                raise ValueError(f"{path}:{number}: {len(fields)} fields where a 2-port line has 9")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: cannot parse {text!r}") from None
            if not all(np.isfinite(values)):
                raise ValueError(f"{path}:{number}: contains nan or inf")
            frequencies.append(values[0])

    if options != 1:
        raise ValueError(f"{path}: {options} option lines, expected one")
    if not frequencies:
        raise ValueError(f"{path}: no data")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError(f"{path}: frequencies are not strictly increasing")


def read(path, z0=50.0):
    """Read a 2-port Touchstone file, as written by ngspice wrs2p.

    The reference impedance in the option line is checked against z0
    (None skips the check), because wrs2p takes it from the Rbase vector
    and not from the port sources.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    if path.suffix.lower() != ".s2p":
        raise ValueError(f"{path}: not a .s2p file")
    _check_touchstone(path)

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"{path}: {error}") from error

    if network.nports != 2:
        raise ValueError(f"{path}: {network.nports}-port data, expected 2")
    if z0 is not None and not np.allclose(network.z0, z0):
        raise ValueError(f"{path}: reference impedance {network.z0[0]} ohm, expected {z0} ohm")
    return network


def _span(net, frequency):
    f = net.f
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency < f[0]) or np.any(frequency > f[-1]):
        raise ValueError(f"frequency outside the data ({f[0]:g} to {f[-1]:g} Hz)")


def s_at(net, frequency):
    """Complex S matrix at frequency, linear in real and imaginary parts between file points."""
    _span(net, frequency)
    f = net.f
    s = net.s
    shape = np.shape(frequency) + (2, 2)
    result = np.empty(shape, dtype=complex)
    for row in range(2):
        for column in range(2):
            trace = s[:, row, column]
            result[..., row, column] = (np.interp(frequency, f, trace.real)
                                        + 1j * np.interp(frequency, f, trace.imag))
    return result


def _db(magnitude):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(magnitude)


def s21_db(net, frequency):
    return float(_db(abs(s_at(net, frequency)[1, 0])))


def s11_db(net, frequency):
    return float(_db(abs(s_at(net, frequency)[0, 0])))


def s22_db(net, frequency):
    return float(_db(abs(s_at(net, frequency)[1, 1])))


def band(net, f_low, f_high):
    """Band edges plus every file frequency strictly between them."""
    if not f_low < f_high:
        raise ValueError(f"empty band {f_low:g} to {f_high:g} Hz")
    _span(net, [f_low, f_high])
    inside = net.f[(net.f > f_low) & (net.f < f_high)]
    return np.concatenate(([f_low], inside, [f_high]))


def worst_s11_db(net, f_low, f_high):
    """Largest |S11| in dB over the band, band edges included.

    The magnitude of a linearly interpolated complex value is convex between
    two file points, so its maximum lies on one of the points checked here.
    """
    frequencies = band(net, f_low, f_high)
    return float(_db(np.max(abs(s_at(net, frequencies)[:, 0, 0]))))


def s11_min_frequency(net, f_low, f_high):
    """Frequency of the least |S11| in the band, located on the interpolated trace."""
    frequencies = band(net, f_low, f_high)
    s11 = s_at(net, frequencies)[:, 0, 0]

    best_frequency = frequencies[0]
    best = abs(s11[0])
    for index in range(len(frequencies) - 1):
        start, step = s11[index], s11[index + 1] - s11[index]
        fraction = 1.0
        if abs(step) > 0:
            # closest approach of the segment to the origin
            fraction = float(np.clip(-(start.conjugate() * step).real / abs(step) ** 2, 0.0, 1.0))
        magnitude = abs(start + fraction * step)
        if magnitude < best:
            best = magnitude
            best_frequency = frequencies[index] + fraction * (frequencies[index + 1] - frequencies[index])
    return float(best_frequency)


def k_min(net, f_low, f_high):
    """Least Rollett K over the band, with the largest |Delta| and where K is least.

    Unconditional stability needs K > 1 and |Delta| < 1 at every frequency.
    K is infinite for a unilateral two-port (S12 S21 = 0).
    """
    frequencies = band(net, f_low, f_high)
    s = s_at(net, frequencies)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]

    delta = abs(s11 * s22 - s12 * s21)
    numerator = 1.0 - abs(s11) ** 2 - abs(s22) ** 2 + delta ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        k = numerator / (2.0 * abs(s12 * s21))
    if np.any(np.isnan(k)):
        raise ValueError("Rollett K is undefined where S12 S21 and its numerator are both zero")

    index = int(np.argmin(k))
    return Stability(k=float(k[index]), delta=float(np.max(delta)), frequency=float(frequencies[index]))

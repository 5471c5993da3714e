import numpy as np
from scipy.constants import k as BOLTZMANN

from .waves import read_wrdata

REFERENCE_TEMPERATURE = 290.0


def noise_figure_db(input_noise_density, source_resistance, temperature=REFERENCE_TEMPERATURE):
    """Noise figure in dB from the input-referred noise density in V/sqrt(Hz).

    The density is referred to the source in series with source_resistance
    and includes that resistor's own noise, so the resistor must sit at
    temperature in the bench for the result to be a noise figure.
    """
    density = np.asarray(input_noise_density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ValueError("noise density must be finite and positive")
    if not source_resistance > 0 or not temperature > 0:
        raise ValueError("source resistance and temperature must be positive")

    figure = 10.0 * np.log10(density ** 2 / (4.0 * BOLTZMANN * temperature * source_resistance))
    return float(figure) if figure.ndim == 0 else figure


def read_input_noise(path):
    """Frequency and input-referred noise density from wrdata of inoise_spectrum."""
    frequency, vectors = read_wrdata(path)
    if len(vectors) != 1:
        raise ValueError(f"{path}: {len(vectors)} vectors, expected inoise_spectrum alone")
    density = vectors[0]
    if np.any(density <= 0):
        raise ValueError(f"{path}: noise density is not positive")
    return frequency, density


def noise_figure_at(path, frequency, source_resistance=50.0, temperature=REFERENCE_TEMPERATURE):
    """Noise figure in dB at frequency, interpolated in noise power between file points."""
    frequencies, density = read_input_noise(path)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{path}: {frequency:g} Hz outside {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    power = np.interp(frequency, frequencies, density ** 2)
    return noise_figure_db(np.sqrt(power), source_resistance, temperature)

import math

import numpy as np
import pytest

from rapello.noise import noise_figure_at, noise_figure_db

K = 1.380649e-23
THERMAL = math.sqrt(4 * K * 290.0 * 50.0)


def test_thermal_floor_is_zero_db():
    assert noise_figure_db(THERMAL, 50.0) == pytest.approx(0.0, abs=1e-9)


def test_twice_the_power_is_3_01_db():
    assert noise_figure_db(math.sqrt(2) * THERMAL, 50.0) == pytest.approx(3.0103, abs=1e-4)


def test_bad_numbers_raise():
    for density, resistance in [(0.0, 50.0), (float("nan"), 50.0), (THERMAL, 0.0)]:
        with pytest.raises(ValueError):
            noise_figure_db(density, resistance)


def test_through(ngspice):
    output = ngspice("through.sp") / "inoise.txt"

    # the source resistor alone at 290 K, so the load really is silent
    assert noise_figure_at(output, 3e9) == pytest.approx(0.0, abs=0.01)
    assert noise_figure_at(output, 2.95e9) == pytest.approx(0.0, abs=0.01)
    assert np.loadtxt(output)[1, 1] == pytest.approx(THERMAL, rel=1e-3)


def test_through_at_a_cold_corner(ngspice):
    output = ngspice("through_cold.sp") / "inoise.txt"
    assert noise_figure_at(output, 3e9) == pytest.approx(0.0, abs=0.01)


def test_matched_3_db_attenuator(ngspice):
    output = ngspice("attenuator.sp") / "inoise.txt"
    assert noise_figure_at(output, 3e9) == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("deck, expected", [("attenuator_hot.sp", 3.49), ("attenuator_cold.sp", 2.56)])
def test_attenuator_at_circuit_temperature(ngspice, deck, expected):
    # F = 1 + (L - 1) T / 290 K with L = 2, so the reading moves only if the source stays at 290 K
    output = ngspice(deck) / "inoise.txt"
    assert noise_figure_at(output, 3e9) == pytest.approx(expected, abs=0.01)


def test_file_form_raises(wrdata, tmp_path):
    frequency = np.array([2.9e9, 3.0e9, 3.1e9])
    path = wrdata("inoise.txt", frequency, np.full(3, THERMAL))
    with pytest.raises(ValueError):
        noise_figure_at(path, 3.2e9)
    with pytest.raises(FileNotFoundError):
        noise_figure_at(tmp_path / "missing.txt", 3e9)

    path.write_text(path.read_text().replace("3.00000000e+09", "3.0O000000e+09"))
    with pytest.raises(ValueError):
        noise_figure_at(path, 3e9)

    two = wrdata("two.txt", frequency, np.full(3, THERMAL), frequency, np.full(3, THERMAL))
    with pytest.raises(ValueError):
        noise_figure_at(two, 3e9)

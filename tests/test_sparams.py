import numpy as np
import pytest
import skrf

from rapello import sparams

GRID = np.linspace(1e9, 5e9, 5)


def constant(value):
    return np.full(GRID.size, value, dtype=complex)


def amplifier(touchstone, name="amplifier", swap=False):
    forward, reverse = constant(-10.0), constant(0.01)
    if swap:
        forward, reverse = reverse, forward
    return touchstone(name, GRID, constant(0.2 + 0.1j), forward, reverse, constant(-0.3j))


# known two-ports

def test_forward_gain(touchstone):
    net = sparams.read(amplifier(touchstone))
    assert sparams.s21_db(net, 3e9) == pytest.approx(20.0, abs=0.01)
    assert sparams.s21_db(net, 3.37e9) == pytest.approx(20.0, abs=0.01)
    assert sparams.s11_db(net, 3e9) == pytest.approx(20 * np.log10(abs(0.2 + 0.1j)), abs=0.01)
    assert sparams.s22_db(net, 3e9) == pytest.approx(20 * np.log10(0.3), abs=0.01)


def test_swapped_port_order_is_seen(touchstone):
    net = sparams.read(amplifier(touchstone, swap=True))
    assert sparams.s21_db(net, 3e9) == pytest.approx(-40.0, abs=0.01)


def test_complex_interpolation(touchstone):
    s21 = np.array([1, 1j, -1, -1j, 1], dtype=complex)
    net = sparams.read(touchstone("rotating", GRID, constant(0), s21, constant(0), constant(0)))
    assert sparams.s21_db(net, 1.5e9) == pytest.approx(20 * np.log10(abs(0.5 + 0.5j)), abs=1e-4)


def test_matched_attenuator(tmp_path):
    series, shunt = 8.55, 141.9
    z = np.array([[series + shunt, shunt], [shunt, series + shunt]], dtype=complex)
    frequency = skrf.Frequency(0.1, 12, 101, unit="GHz")
    pad = skrf.Network(frequency=frequency, z=np.tile(z, (101, 1, 1)), z0=50, name="pad")
    pad.write_touchstone(str(tmp_path / "pad"))

    net = sparams.read(tmp_path / "pad.s2p")
    assert sparams.s21_db(net, 3e9) == pytest.approx(-3.0, abs=0.01)
    assert sparams.worst_s11_db(net, 2.5e9, 3.5e9) < -40

    # a matched pad of loss L has K = (L + 1/L) / 2, which is 1.25 at 3 dB
    stability = sparams.k_min(net, 2.5e9, 3.5e9)
    assert stability.k == pytest.approx(1.25, abs=0.005)
    assert stability.delta == pytest.approx(0.5, abs=0.005)


# band extremes

@pytest.mark.parametrize("rising", [True, False])
def test_worst_s11_takes_interpolated_edge(touchstone, rising):
    s11 = np.array([0.05, 0.1, 0.2, 0.3, 0.4])
    if not rising:
        s11 = s11[::-1]
    net = sparams.read(touchstone("match", GRID, s11, constant(1), constant(0.1), constant(0)))
    assert sparams.worst_s11_db(net, 1.5e9, 4.5e9) == pytest.approx(20 * np.log10(0.35), abs=1e-4)


@pytest.mark.parametrize("rising", [True, False])
def test_k_min_takes_interpolated_edge(touchstone, rising):
    s21 = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    if not rising:
        s21 = s21[::-1]
    net = sparams.read(touchstone("gain", GRID, constant(0), s21, constant(0.1), constant(0)))

    # with S11 = S22 = 0 and x = |S12 S21|, K = (1 + x^2) / 2x and |Delta| = x
    stability = sparams.k_min(net, 1.5e9, 4.5e9)
    assert stability.k == pytest.approx((1 + 0.45 ** 2) / 0.9, rel=1e-5)
    assert stability.delta == pytest.approx(0.45, rel=1e-5)
    assert stability.frequency == pytest.approx(4.5e9 if rising else 1.5e9)


def test_s11_minimum_between_points(touchstone):
    s11 = np.array([0.3, 0.1, -0.1, -0.3, -0.5])
    net = sparams.read(touchstone("dip", GRID, s11, constant(1), constant(0.1), constant(0)))
    assert sparams.s11_min_frequency(net, 1e9, 5e9) == pytest.approx(2.5e9)
    assert sparams.s11_min_frequency(net, 3.2e9, 4.5e9) == pytest.approx(3.2e9)


def test_band_outside_data_raises(touchstone):
    net = sparams.read(amplifier(touchstone))
    with pytest.raises(ValueError):
        sparams.worst_s11_db(net, 0.5e9, 3e9)
    with pytest.raises(ValueError):
        sparams.s21_db(net, 6e9)
    with pytest.raises(ValueError):
        sparams.k_min(net, 3e9, 3e9)


# bad input

@pytest.mark.parametrize("damage", [
    lambda line: line.replace("e+00", "x+00", 1),
    lambda line: line.rsplit(maxsplit=1)[0],
    lambda line: line + " 0.0",
    lambda line: line.replace("2.000000e-01", "nan", 1),
    lambda line: line.replace("e+09", "e+08", 1),
])
def test_garbled_touchstone_raises(touchstone, garble, damage):
    path = garble(amplifier(touchstone), 6, damage)
    with pytest.raises(ValueError):
        sparams.read(path)


def test_empty_and_missing_touchstone_raise(tmp_path):
    empty = tmp_path / "empty.s2p"
    empty.write_text("")
    with pytest.raises(ValueError):
        sparams.read(empty)
    with pytest.raises(FileNotFoundError):
        sparams.read(tmp_path / "missing.s2p")


def test_one_port_and_wrong_reference_raise(tmp_path, touchstone):
    frequency = skrf.Frequency(1, 5, 5, unit="GHz")
    skrf.Network(frequency=frequency, s=np.zeros((5, 1, 1)), z0=50).write_touchstone(str(tmp_path / "load"))
    with pytest.raises(ValueError):
        sparams.read(tmp_path / "load.s1p")

    path = touchstone("reference", GRID, constant(0), constant(1), constant(1), constant(0), reference=75)
    with pytest.raises(ValueError):
        sparams.read(path)

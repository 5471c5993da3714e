import numpy as np
import pytest

from rapello.detector import rise, value_at

TIME = np.linspace(0.0, 10e-9, 1001)


def test_ramp_mean():
    ramp = 1e8 * TIME
    assert value_at(TIME, ramp, 8e-9, 2e-9) == pytest.approx(0.7)


def test_ripple_does_not_bias_the_mean():
    ripple = 0.5 + 0.2 * np.sin(2 * np.pi * 3e9 * TIME)
    assert value_at(TIME, ripple, 9e-9, 2e-9) == pytest.approx(0.5, abs=1e-4)


def test_rise_keeps_its_sign():
    low = (TIME, np.where(TIME < 5e-9, 0.8, 0.6))
    high = (TIME, np.where(TIME < 5e-9, 0.8, 0.5))
    assert rise(low, high, 9e-9, 2e-9) == pytest.approx(-0.1)
    assert rise(high, low, 9e-9, 2e-9) == pytest.approx(0.1)


def test_read_outside_data_raises():
    flat = np.ones_like(TIME)
    with pytest.raises(ValueError):
        value_at(TIME, flat, 11e-9, 1e-9)
    with pytest.raises(ValueError):
        value_at(TIME, flat, 1e-9, 2e-9)
    with pytest.raises(ValueError):
        value_at(TIME, flat, 5e-9, 0.0)

import numpy as np
import pytest

from rapello.fourier import amplitude

FREQUENCY = 3e9


def signal(time, level):
    phase = 2 * np.pi * FREQUENCY * time
    return 1.0 + level * np.sin(phase + 0.7) + 0.03 * np.sin(3 * phase)


@pytest.fixture
def time():
    # jittered steps, about 40 per period, as a transient run gives
    steps = np.random.default_rng(1).uniform(0.5, 1.5, 1200) * (1 / FREQUENCY / 40)
    return np.concatenate(([0.0], np.cumsum(steps)))


def test_fundamental_amplitude(time):
    assert amplitude(time, signal(time, 0.1), FREQUENCY, 2e-9, 9e-9) == pytest.approx(0.1, rel=0.005)


def test_reading_scales_with_amplitude(time):
    single = amplitude(time, signal(time, 0.1), FREQUENCY, 2e-9, 9e-9)
    double = amplitude(time, signal(time, 0.2), FREQUENCY, 2e-9, 9e-9)
    assert double / single == pytest.approx(2.0, rel=0.005)


def test_bad_windows_raise(time):
    value = signal(time, 0.1)
    with pytest.raises(ValueError):
        amplitude(time, value, FREQUENCY, 2e-9, 3e-9)
    with pytest.raises(ValueError):
        amplitude(time, value, FREQUENCY, 2e-9, 20e-9)
    with pytest.raises(ValueError):
        amplitude(time[::10], value[::10], FREQUENCY, 2e-9, 9e-9)

import numpy as np
from scipy.interpolate import CubicSpline

from .waves import check_trace

POINTS_PER_PERIOD = 64


def amplitude(time, value, frequency, t_start, t_stop, min_periods=4, min_samples_per_period=8):
    """Peak amplitude of the component at frequency within [t_start, t_stop].

    The window is trimmed to a whole number of periods ending at t_stop,
    the trace is resampled there on a uniform grid through a cubic spline,
    and a single DFT bin is taken. DC and the harmonics land on other bins
    of that grid, so they do not leak into the result.
    """
    time, value = check_trace(time, value)
    if not frequency > 0:
        raise ValueError("frequency must be positive")
    if not t_start < t_stop:
        raise ValueError(f"empty window {t_start:g} to {t_stop:g} s")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is not covered by data "
                         f"from {time[0]:g} to {time[-1]:g} s")

    period = 1.0 / frequency
    # a tiny slack keeps a window of exactly n periods from rounding down to n - 1
    periods = int(np.floor((t_stop - t_start) * frequency * (1.0 + 1e-9)))
    if periods < min_periods:
        raise ValueError(f"window holds {periods} periods, at least {min_periods} are needed")
    start = t_stop - periods * period

    # samples bracketing the window
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = np.searchsorted(time, t_stop, side="left")
    largest_step = np.max(np.diff(time[first:last + 1]))
    if largest_step > period / min_samples_per_period:
        raise ValueError(f"time step up to {largest_step:g} s is too coarse for {frequency:g} Hz")

    # extra samples either side keep the spline end conditions away from the window
    lower, upper = max(first - 4, 0), last + 5
    spline = CubicSpline(time[lower:upper], value[lower:upper])

    count = periods * POINTS_PER_PERIOD
    grid = start + np.arange(count) * (periods * period / count)
    samples = spline(grid)
    phasor = np.sum(samples * np.exp(-2j * np.pi * frequency * (grid - start)))
    return float(2.0 * abs(phasor) / count)

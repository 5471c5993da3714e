import numpy as np

from .waves import check_trace


def value_at(time, value, t_read, window):
    """Time average of value over [t_read - window, t_read].

    Averaging over a window of several carrier periods keeps the ripple of
    the RF input from biasing a DC reading.
    """
    time, value = check_trace(time, value)
    if not window > 0:
        raise ValueError("window must be positive")
    start = t_read - window
    if start < time[0] or t_read > time[-1]:
        raise ValueError(f"window {start:g} to {t_read:g} s lies outside data "
                         f"from {time[0]:g} to {time[-1]:g} s")

    inside = (time > start) & (time < t_read)
    points = np.concatenate(([start], time[inside], [t_read]))
    samples = np.interp(points, time, value)
    return float(np.trapezoid(samples, points) / window)


def rise(low_run, high_run, t_read, window):
    """Detector output at the high input level minus that at the low level.

    Each run is a (time, value) pair. The sign is kept, so a detector whose
    output falls with input power gives a negative rise.
    """
    return value_at(*high_run, t_read, window) - value_at(*low_run, t_read, window)

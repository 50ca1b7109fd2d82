import numpy as np
from scipy.interpolate import CubicSpline


def tone(time, value, frequency, start, stop, points_per_period=64):
    """Complex peak amplitude of one tone over [start, stop], which must hold a
    whole number of its periods."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ValueError(f"{stop - start:g} s is not a whole number of periods of {frequency:g} Hz")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run")

    count = int(round(periods)) * points_per_period
    grid = start + (stop - start) * np.arange(count) / count
    sampled = CubicSpline(time, value)(grid)
    return 2 * np.mean(sampled * np.exp(-2j * np.pi * frequency * (grid - start)))


def mean(time, value, start, stop):
    """Time average of a waveform over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points between {start:g} and {stop:g} s")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])

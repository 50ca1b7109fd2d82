import numpy as np
from scipy.interpolate import CubicSpline


def tone(time, value, frequency, start, stop, step=1e-12):
    """Complex peak amplitude of one tone from the FFT of [start, stop], which
    must hold a whole number of its periods. The waveform is resampled at step,
    far finer than any tone of the run, so that nothing aliases into the bin."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ValueError(f"{stop - start:g} s is not a whole number of periods of {frequency:g} Hz")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run")

    count = int(round((stop - start) / step))
    grid = start + (stop - start) * np.arange(count) / count
    spectrum = np.fft.rfft(CubicSpline(time, value)(grid))
    return 2 * spectrum[int(round(periods))] / count


def mean(time, value, start, stop):
    """Time average of a waveform over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points between {start:g} and {stop:g} s")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])

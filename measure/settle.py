import numpy as np


def settling_time(time, current, start, stop, tolerance=0.01, tail=100e-9):
    """Time from start until the current stays within tolerance of its final
    value, the mean over the last tail seconds before stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    final_window = inside & (time >= stop - tail)
    if np.count_nonzero(final_window) < 2:
        raise ValueError("too few points to take a final value")
    final = np.mean(current[final_window])

    outside = inside & (np.abs(current - final) > tolerance * abs(final))
    if not np.any(outside):
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last + 1 >= len(time) or time[last + 1] > stop:
        return stop - start
    return time[last + 1] - start


def worst_settling_time(time, currents, start, stop, tolerance=0.01):
    """Largest settling time over several currents, with the name of the slowest."""
    times = {name: settling_time(time, current, start, stop, tolerance)
             for name, current in currents.items()}
    slowest = max(times, key=times.get)
    return times[slowest], slowest


def crossing(time, value, level, rising=True, after=0.0):
    """First time after `after` at which value crosses level in the given sense."""
    above = value > level
    if rising:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    edges = edges[time[edges + 1] > after]
    if len(edges) == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    i = edges[0]
    return time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])

import numpy as np
from scipy import optimize

from measure import settle

SOURCE_OHMS = 50.0
ONE_DB = 1 - 10 ** (-1 / 20)


def available_to_emf(power_dbm, source_ohms=SOURCE_OHMS):
    """Peak EMF of a source of source_ohms that makes power_dbm available."""
    return 2 * np.sqrt(2 * source_ohms * 10 ** (np.asarray(power_dbm, dtype=float) / 10 - 3))


def emf_to_available(emf, source_ohms=SOURCE_OHMS):
    return 10 * np.log10(np.asarray(emf, dtype=float) ** 2 / (8 * source_ohms)) + 30


def held_fundamental(a1, a3, amplitude, points=4096):
    """Peak fundamental of a1 x + a3 x^3 for x = A cos(wt), with a compressive
    cubic held at its peak beyond it, as the model's blocks hold it."""
    phase = 2 * np.pi * (np.arange(points) + 0.5) / points
    x = amplitude * np.cos(phase)
    if a3 < 0:
        peak = np.sqrt(a1 / (-3 * a3))
        x = np.clip(x, -peak, peak)
    return float(2 * np.mean((a1 * x + a3 * x ** 3) * np.cos(phase)))


def cubic_from_levels(x_low, y_low, x_high, y_high):
    """a1 and a3 of y = a1 x + a3 x^3 from the fundamental's peak amplitude
    at two input amplitudes. For x = A cos(wt) the fundamental of y is
    a1 A + 3/4 a3 A^3 while A stays below the cubic's peak. When the high
    level lies beyond the peak, a3 is solved so that the held cubic of the
    model passes both levels."""
    levels = np.array([x_low, y_low, x_high, y_high], dtype=float)
    if not np.all(np.isfinite(levels)) or np.any(levels <= 0):
        raise ValueError("the two levels need positive, finite amplitudes")
    if x_high <= x_low * 1.01:
        raise ValueError("the high level must lie above the low one")
    matrix = np.array([[x_low, 0.75 * x_low ** 3], [x_high, 0.75 * x_high ** 3]])
    a1, a3 = (float(value) for value in np.linalg.solve(matrix, [y_low, y_high]))
    if a3 >= 0 or x_high <= np.sqrt(a1 / (-3 * a3)):
        return a1, a3

    def linear(cubic):
        return (y_low - 0.75 * cubic * x_low ** 3) / x_low

    def miss(log_cubic):
        cubic = -np.exp(log_cubic)
        return held_fundamental(linear(cubic), cubic, x_high) - y_high

    # Between a vanishing a3 and the a3 that puts the low level at the peak,
    # the held fundamental at the high level falls from the linear gain's
    # value to about that of the low level.
    low = np.log(-a3) - 20
    high = np.log(y_low / (2.25 * x_low ** 3)) - 1e-9
    if not miss(low) > 0 > miss(high):
        raise ValueError("no held cubic passes both levels")
    cubic = -np.exp(optimize.brentq(miss, low, high, xtol=1e-12))
    return float(linear(cubic)), float(cubic)


def cubic_through_levels(inputs, outputs):
    """a1 and a3 of the held cubic whose fundamental lies nearest, in dB, to
    the peak amplitudes at every input level, from the cubic through the
    first and last levels. Two levels give that cubic itself."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.ndim != 1 or inputs.size < 2:
        raise ValueError("a held cubic needs two levels or more, each with one output")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(outputs)) or np.any(inputs <= 0) \
            or np.any(outputs <= 0):
        raise ValueError("the levels need positive, finite amplitudes")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("the input levels must rise, each once")
    a1, a3 = cubic_from_levels(inputs[0], outputs[0], inputs[-1], outputs[-1])
    if inputs.size == 2:
        return a1, a3

    # a3 is scaled by the cubic's share at the top level, so that both
    # parameters move the fit alike
    scale = np.array([a1, a1 / inputs[-1] ** 2])

    def misses(values):
        linear, cubic = values * scale
        return [np.log(held_fundamental(linear, cubic, x) / y) for x, y in zip(inputs, outputs)]

    result = optimize.least_squares(misses, [1.0, a3 / scale[1]], method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise ValueError(f"no held cubic fits the levels: {result.message}")
    linear, cubic = result.x * scale
    return float(linear), float(cubic)


def compression_amplitude(a1, a3):
    """Input amplitude at which the fundamental of a1 x + a3 x^3 falls 1 dB."""
    if not a1 > 0:
        raise ValueError("the linear gain must be positive")
    if not a3 < 0:
        raise ValueError("the fit shows no compression, so it has no 1 dB point")
    return float(np.sqrt(ONE_DB * a1 / (0.75 * -a3)))


def compression_point(levels_dbm, gains_db):
    """Input level at which the gain first falls 1 dB below the gain at the
    lowest level, by linear interpolation. None when it never does."""
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.shape != gains.shape or levels.ndim != 1:
        raise ValueError("a sweep needs two levels or more, each with one gain")
    order = np.argsort(levels)
    found = knee(levels[order], gains[order])
    return None if found is None else found[0]


def knee(levels_dbm, gains_db, drop_db=1.0):
    """Level at which the gain of a rising ladder first falls drop_db below
    its gain at the first level, interpolated linearly between the two levels
    that straddle it, with the index of the upper one. None when the gain
    never falls that far."""
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.shape != gains.shape or levels.ndim != 1 or levels.size < 2:
        raise ValueError("a sweep needs two levels or more, each with one gain")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(gains)):
        raise ValueError("the sweep holds a level or gain that is not finite")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the sweep's levels must rise, each once")
    target = gains[0] - drop_db
    below = np.flatnonzero(gains <= target)
    if below.size == 0:
        return None
    i = int(below[0])
    level = levels[i - 1] + (target - gains[i - 1]) * (levels[i] - levels[i - 1]) / (gains[i] - gains[i - 1])
    return float(level), i


def at_level(levels_dbm, values, level_dbm, logarithmic=False):
    """Value at level_dbm, interpolated linearly between the two levels of the
    ladder around it. Amplitudes are interpolated in dB (logarithmic)."""
    levels = np.asarray(levels_dbm, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.shape != values.shape or levels.ndim != 1 or levels.size < 2:
        raise ValueError("interpolation needs two levels or more, each with one value")
    if not np.all(np.isfinite(values)) or (logarithmic and np.any(values <= 0)):
        raise ValueError("interpolation needs finite values, and positive ones for amplitudes")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the ladder's levels must rise, each once")
    if not levels[0] <= level_dbm <= levels[-1]:
        raise ValueError(f"{level_dbm:g} dBm lies outside the ladder")
    if logarithmic:
        return float(np.exp(np.interp(level_dbm, levels, np.log(values))))
    return float(np.interp(level_dbm, levels, values))


def fit_at_knee(levels_dbm, pin, lna, mix, output, drop_db=1.0):
    """Held cubics of the lna, the mixer and the followers, each the nearest
    in dB to every level of a rising ladder below the level where the
    chain's gain, output over pin, has fallen drop_db below its first value,
    and to that knee. The amplitudes at the knee are interpolated between
    the two levels that straddle it. A chain that never falls that far is
    fitted up to the ladder's top level, and its knee is None."""
    levels = np.asarray(levels_dbm, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in (pin, lna, mix, output)]
    if any(column.shape != levels.shape for column in columns):
        raise ValueError("every amplitude needs one value at each level of the ladder")
    if not all(np.all(np.isfinite(column)) and np.all(column > 0) for column in columns):
        raise ValueError("the ladder's amplitudes must be positive and finite")
    pin, lna, mix, output = columns
    gains = 20 * np.log10(output / pin)
    found = knee(levels, gains, drop_db)
    level = levels[-1] if found is None else found[0]
    at = {name: at_level(levels, column, level, logarithmic=True)
          for name, column in zip(("pin", "lna", "mix", "output"), columns)}
    below = levels < level - 0.1
    points = {name: np.append(column[below], at[name])
              for name, column in zip(("pin", "lna", "mix", "output"), columns)}
    return {"knee_dbm": None if found is None else found[0], "fit_dbm": float(level),
            "gains_db": gains, "at_fit": at, "fit_levels": int(points["pin"].size),
            "lna": cubic_through_levels(points["pin"], points["lna"]),
            "mixer": cubic_through_levels(points["lna"], points["mix"]),
            "ifbuf": cubic_through_levels(points["mix"], points["output"])}


def running_mean(time, value, period):
    """Mean of a waveform over the period before each instant, from its
    trapezoidal integral. The first period holds the first full mean."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or time[-1] - time[0] <= period:
        raise ValueError("the waveform must be longer than the period of its mean")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    earlier = np.clip(time - period, time[0], None)
    mean = (integral - np.interp(earlier, time, integral)) / period
    mean[time < time[0] + period] = mean[np.searchsorted(time, time[0] + period)]
    return mean


def smoothed(time, value, periods):
    """A waveform averaged over each of `periods` in turn, which takes off
    the tones of those periods and their harmonics."""
    smooth = np.asarray(value, dtype=float)
    for period in periods:
        smooth = running_mean(time, smooth, period)
    return smooth


def window_drift(time, value, window, periods):
    """Change of a waveform, smoothed over `periods`, from the start of a
    window to its end. A window of whole periods of everything the circuit
    runs at reads no change in the steady state."""
    time = np.asarray(time, dtype=float)
    start, stop = window
    if start < time[0] + sum(periods) or stop > time[-1]:
        raise ValueError(f"the window {start:g} to {stop:g} s does not lie inside the run")
    smooth = smoothed(time, value, periods)
    return float(np.interp(stop, time, smooth) - np.interp(start, time, smooth))


def common_mode_settling(time, value, steps, leads, repeat, periods, floor=0.5e-3):
    """How a quantity that repeats every `repeat` seconds in the steady state
    settles after each step of a ladder whose windows open a lead after it.
    The waveform is first smoothed over `periods`. The distance of each
    instant from the same instant one repeat later then shows only the
    transient: it starts near the whole step and dies with it. For each step
    this gives the shift, the time the distance takes to fall for good below
    1/e of its start or `floor`, whichever is larger, and the drift across
    the window that opens a lead after the step. The floor keeps a step that
    hardly moves the common mode from timing the residue of the smoothing."""
    time = np.asarray(time, dtype=float)
    if len(steps) != len(leads) or not len(steps):
        raise ValueError("every step needs its lead")
    smooth = smoothed(time, value, periods)
    results = []
    for step, lead in zip(steps, leads):
        if step < time[0] + sum(periods) or step + lead + repeat > time[-1]:
            raise ValueError(f"the step at {step:g} s and its window do not lie inside the run")
        moments = time[(time >= step) & (time <= step + lead)]
        if moments.size < 2:
            raise ValueError(f"the run holds fewer than two points in the lead after {step:g} s")
        distance = np.interp(moments + repeat, time, smooth) - np.interp(moments, time, smooth)
        shift = float(distance[0])
        band = max(abs(shift) / np.e, floor)
        outside = np.flatnonzero(np.abs(distance) > band)
        settled = 0.0 if outside.size == 0 else float(moments[outside[-1]] - step)
        drift = float(np.interp(step + lead + repeat, time, smooth) - np.interp(step + lead, time, smooth))
        results.append({"shift": shift, "time_constant": settled, "drift": drift})
    return results


def single_pole(frequency, response, reference):
    """Gain at the reference frequency referred back to dc, and the -3 dB
    frequency of a first-order response, from an ac sweep."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the ac sweep needs rising frequencies")
    if not frequency[0] <= reference <= frequency[-1]:
        raise ValueError(f"{reference:g} Hz lies outside the ac sweep")
    low = magnitude[0]
    if not low > 0:
        raise ValueError("the ac sweep starts with no gain")
    falls = np.flatnonzero(magnitude < low / np.sqrt(2))
    if falls.size == 0:
        raise ValueError("the response never falls 3 dB within the sweep")
    i = falls[0]
    if i == 0:
        raise ValueError("the response is 3 dB down at the first point")
    level = np.log(low / np.sqrt(2))
    step = (level - np.log(magnitude[i - 1])) / (np.log(magnitude[i]) - np.log(magnitude[i - 1]))
    pole = float(np.exp(np.log(frequency[i - 1]) + step * (np.log(frequency[i]) - np.log(frequency[i - 1]))))
    at_reference = np.exp(np.interp(np.log(reference), np.log(frequency), np.log(magnitude)))
    return float(at_reference * np.hypot(1, reference / pole)), pole


def start_and_time_constant(time, fraction, after):
    """Start and time constant of a one-pole rise 1 - exp(-(t - start)/tau),
    from its 10 % and 90 % crossings after `after`."""
    early = settle.crossing(time, fraction, 0.1, rising=True, after=after)
    late = settle.crossing(time, fraction, 0.9, rising=True, after=early)
    tau = (late - early) / np.log(9)
    return early - tau * np.log(10 / 9), tau


def bias_wake(time, supply, enable, current, threshold_share=0.9):
    """Settling of the bias outputs after the supply ramp and after en, as
    the bias block of the model takes it: the supply threshold, and a delay
    and time constant for each event. The run ramps the supply with en tied
    to it, takes en low once and raises it again."""
    time, supply, enable, current = (np.asarray(v, dtype=float) for v in (time, supply, enable, current))
    final_supply = supply[-1]
    if not final_supply > 0:
        raise ValueError("the supply never rises")
    threshold = threshold_share * final_supply
    powered = settle.crossing(time, supply, threshold, rising=True)
    disable = settle.crossing(time, enable, final_supply / 2, rising=False, after=powered)
    enable_edge = settle.crossing(time, enable, final_supply / 2, rising=True, after=disable)

    settled_on = np.mean(current[(time > disable - 100e-9) & (time < disable - 10e-9)])
    settled_again = np.mean(current[time > time[-1] - 100e-9])
    off = np.mean(current[(time > enable_edge - 100e-9) & (time < enable_edge - 10e-9)])
    if not settled_on > 0 or not settled_again > 0:
        raise ValueError("the bias current never settles to a positive value")
    if not abs(off) < 0.1 * settled_again:
        raise ValueError("the bias current does not fall with en low")

    start, supply_tau = start_and_time_constant(time, current / settled_on, 0.0)
    supply_delay = start - powered
    if supply_delay < 0:
        # The bias starts before the supply reaches the threshold, so the
        # threshold moves down to the supply at the start.
        threshold = float(np.interp(start, time, supply))
        supply_delay = 0.0
    start, enable_tau = start_and_time_constant(time, (current - off) / (settled_again - off), enable_edge)
    enable_delay = max(start - enable_edge, 0.0)
    return {"threshold": threshold, "supply_delay": supply_delay, "supply_tau": supply_tau,
            "enable_delay": enable_delay, "enable_tau": enable_tau}

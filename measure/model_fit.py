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
    if levels.shape != gains.shape or levels.size < 2:
        raise ValueError("a sweep needs two levels or more, each with one gain")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(gains)):
        raise ValueError("the sweep holds a level or gain that is not finite")
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the sweep repeats a level")
    target = gains[0] - 1
    below = np.flatnonzero(gains <= target)
    if below.size == 0:
        return None
    i = below[0]
    return float(levels[i - 1] + (target - gains[i - 1]) * (levels[i] - levels[i - 1]) / (gains[i] - gains[i - 1]))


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

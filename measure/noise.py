import numpy as np

from measure import wrdata

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


def noise_figure_db(added_noise, source_ohms=50.0):
    """Noise figure from the input-referred noise density (V/rtHz) that a
    circuit adds to a noiseless source resistor, referred to 290 K."""
    added_noise = np.asarray(added_noise, dtype=float)
    if np.any(~np.isfinite(added_noise)) or np.any(added_noise < 0):
        raise ValueError("input noise must be finite and not negative")
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * source_ohms
    return 10 * np.log10(1 + added_noise ** 2 / source)


def noise_at(path, frequency):
    """Input-referred noise density and the gain from the source at one
    frequency of a .noise run."""
    data = wrdata.read(path, ["inoise_spectrum", "onoise_spectrum"])
    point = np.argmin(abs(data["scale"] - frequency))
    if abs(data["scale"][point] - frequency) > 1e3:
        raise ValueError(f"{path.name} has no point at {frequency:g} Hz")
    added, output = data["inoise_spectrum"][point], data["onoise_spectrum"][point]
    if added <= 0:
        raise ValueError(f"{path.name}: no input noise at {frequency:g} Hz")
    return added, output / added


def cascade_estimate_db(lna_db, held_db):
    """Friis estimate of the receiver's noise figure. The mixer's share is the
    rise from the LNA alone to the chain with the quad held in one state,
    scaled by (pi/2)^2 because switching keeps 2/pi of the held gain while the
    output noise stays about the same. Image noise is not counted."""
    lna, held = 10 ** (lna_db / 10), 10 ** (held_db / 10)
    if held < lna:
        raise ValueError("the held chain cannot be quieter than the lna alone")
    return 10 * np.log10(lna + (held - lna) * (np.pi / 2) ** 2)


# The 1 pF IF capacitors shunt the mix nodes at the RF, so a held quad passes
# 4 to 6 dB less from the source than the LNA alone. A quad left balanced by a
# hold that did not take passes some 70 dB less.
HOLD_MARGIN_DB = 20.0


def check_hold(lna_gain_db, held_gain_db):
    """Refuses a held pass whose gain from the source falls more than the
    margin below the LNA's, the sign of a quad that stayed balanced."""
    if not np.isfinite(held_gain_db) or held_gain_db < lna_gain_db - HOLD_MARGIN_DB:
        raise ValueError(f"the held chain passes {held_gain_db:.1f} dB against {lna_gain_db:.1f} dB for the "
                         "lna alone: the quad hold did not take")

import numpy as np
import skrf


def network(frequency, s11, s12, s21, s22, z0=(50.0, 50.0)):
    """A scikit-rf two-port from S-parameter columns and the ports' reference impedances."""
    s = np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)
    reference = np.tile(np.asarray(z0, dtype=complex), (len(frequency), 1))
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=reference)


def rollett_k(two_port):
    return two_port.stability


def mu(two_port):
    """Edwards-Sinsky stability factor seen from port 1."""
    s11, s12 = two_port.s[:, 0, 0], two_port.s[:, 0, 1]
    s21, s22 = two_port.s[:, 1, 0], two_port.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def worst_return_loss_db(two_port, low, high, least_points=9):
    """Largest |S11| in dB over [low, high]."""
    frequency = two_port.frequency.f
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < least_points:
        raise ValueError(f"{np.count_nonzero(inside)} points between {low:g} and {high:g} Hz, "
                         f"fewer than {least_points}")
    if frequency[inside][0] > low * (1 + 1e-9) or frequency[inside][-1] < high * (1 - 1e-9):
        raise ValueError("the sweep does not reach both band edges")
    return 20 * np.log10(np.max(np.abs(two_port.s[inside, 0, 0])))

import numpy as np


def determinant(s11, s12, s21, s22):
    return s11 * s22 - s12 * s21


def rollett_k(s11, s12, s21, s22):
    delta = determinant(s11, s12, s21, s22)
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor seen from port 1."""
    delta = determinant(s11, s12, s21, s22)
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def worst_return_loss_db(frequency, s11, low, high, least_points=9):
    """Largest |S11| in dB over [low, high]."""
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < least_points:
        raise ValueError(f"{np.count_nonzero(inside)} points between {low:g} and {high:g} Hz, "
                         f"fewer than {least_points}")
    if frequency[inside][0] > low * (1 + 1e-9) or frequency[inside][-1] < high * (1 - 1e-9):
        raise ValueError("the sweep does not reach both band edges")
    return 20 * np.log10(np.max(np.abs(s11[inside])))

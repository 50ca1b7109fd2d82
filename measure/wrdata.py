import numpy as np


def read(path, names, complex_values=False):
    """Columns of an ngspice wrdata file as a dict keyed by names, with the
    shared scale under "scale"."""
    width = 3 if complex_values else 2
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None

    if table.shape[0] < 2 or table.shape[1] != width * len(names):
        raise ValueError(f"{path}: expected {width * len(names)} columns and two rows or more, "
                         f"found {table.shape[1]} by {table.shape[0]}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")

    scale = table[:, 0]
    for column in range(width, table.shape[1], width):
        if not np.array_equal(table[:, column], scale):
            raise ValueError(f"{path}: the scale columns differ")
    if np.any(np.diff(scale) <= 0):
        raise ValueError(f"{path}: the scale does not rise")

    data = {"scale": scale}
    for index, name in enumerate(names):
        first = width * index + 1
        if complex_values:
            data[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            data[name] = table[:, first]
    return data

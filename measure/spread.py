import sys

import numpy as np


def sigma(values):
    """Sample standard deviation of a mismatch run."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a spread needs two finite values or more")
    return float(np.std(values, ddof=1))


def main(arguments):
    """Reads name = value lines and prints the mean, sigma, least and largest of each name."""
    samples = {}
    for line in sys.stdin:
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        samples.setdefault(name.strip(), []).append(float(value))
    if not samples:
        print("spread: no figures read", file=sys.stderr)
        return 1
    for name, values in samples.items():
        print(f"{name}: {len(values)} samples, mean {np.mean(values):.4g}, sigma {sigma(values):.4g}, "
              f"least {min(values):.4g}, largest {max(values):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

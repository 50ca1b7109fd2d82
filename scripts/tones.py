import re
import sys

SUFFIXES = {"": 1.0, "k": 1e3, "meg": 1e6, "m": 1e6, "g": 1e9}
BIN_HZ = 10e6


def parse(text):
    match = re.fullmatch(r"([0-9]+(?:\.[0-9]*)?(?:e[+-]?[0-9]+)?)(k|meg|m|g)?(?:hz)?", text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a frequency")
    return float(match.group(1)) * SUFFIXES[match.group(2) or ""]


def check(rf_text, lo_text):
    rf, lo = parse(rf_text), parse(lo_text)
    if rf <= lo:
        raise ValueError(f"RF ({rf_text}) must lie above LO ({lo_text})")
    for name, value in (("RF", rf), ("LO", lo), ("IF", rf - lo)):
        bins = value / BIN_HZ
        if abs(bins - round(bins)) > 1e-6:
            raise ValueError(f"{name} of {value / 1e6:g} MHz is not a whole number of 10 MHz bins "
                             "of the 100 ns window")
    return rf, lo


def main(arguments):
    if len(arguments) != 2:
        print("usage: tones.py RF LO", file=sys.stderr)
        return 2
    try:
        rf, lo = check(*arguments)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"frf={rf:.10g} flo={lo:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

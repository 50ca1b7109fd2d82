import sys
from pathlib import Path

import pya

ACTIV, PSD = (1, 0), (14, 0)

# A row of N+ active 48 um long and 0.5 um high, the Gm row of the failing
# case in the design review, with substrate ties 2 um above it.
ROW = (0.0, 0.0, 48.0, 0.5)
CASES = {
    "row_tied_along": [(0.0, 2.0, 1.0, 3.0), (16.0, 2.0, 17.0, 3.0), (32.0, 2.0, 33.0, 3.0), (47.0, 2.0, 48.0, 3.0)],
    "row_tied_at_one_end": [(-2.0, 0.0, -1.0, 0.5)],
}


def write(path, rows, ties):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    activ, implant = layout.layer(*ACTIV), layout.layer(*PSD)
    for box in rows:
        top.shapes(activ).insert(pya.DBox(*box))
    for box in ties:
        top.shapes(activ).insert(pya.DBox(*box))
        top.shapes(implant).insert(pya.DBox(*box).enlarged(0.03, 0.03))
    layout.write(str(path))


def main(arguments):
    folder = Path(arguments[0]) if arguments else Path(".")
    folder.mkdir(parents=True, exist_ok=True)
    for name, ties in CASES.items():
        write(folder / f"{name}.gds", [ROW], ties)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

import math
import sys
from pathlib import Path

import pya

LIMIT_UM = 20.0
RESOLUTION_UM = 0.01
CIRCLE_POINTS = 64

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)


def region(layout, cell, number_datatype):
    index = layout.find_layer(*number_datatype)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


def areas(layout, cell):
    """N+ active and substrate ties outside NWell, as the kit's deck derives them."""
    activ = region(layout, cell, ACTIV)
    wells = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    p_implant = region(layout, cell, PSD)
    n_plus = (activ - p_implant - region(layout, cell, NSD_BLOCK) - wells).merged()
    ties = ((activ & p_implant) - wells).merged()
    return n_plus, ties


def grown(ties, radius_um, dbu):
    """Ties grown by a polygon inscribed in a circle, so that the grown area
    never reaches further than the radius."""
    radius = radius_um / dbu
    corners = [pya.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                         round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
               for k in range(CIRCLE_POINTS)]
    return ties.minkowski_sum(pya.Polygon(corners)).merged()


def reached(n_plus, ties, radius_um, dbu):
    return (n_plus - grown(ties, radius_um, dbu)).is_empty()


def largest_distance(n_plus, ties, dbu):
    """Largest distance in um from any part of the N+ area to the nearest tie."""
    low, high = 0.0, LIMIT_UM
    while not reached(n_plus, ties, high, dbu):
        low, high = high, 2 * high
        if high > 1e4:
            raise ValueError("N+ active lies more than 10 mm from every substrate tie")
    while high - low > RESOLUTION_UM:
        middle = (low + high) / 2
        if reached(n_plus, ties, middle, dbu):
            high = middle
        else:
            low = middle
    return high


def measure(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no layout {path}")
    layout = pya.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: {error}") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise ValueError(f"{path} has no cell {cell_name}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise ValueError(f"{path} has {len(tops)} top cells; name one")
        cell = layout.cell(tops[0])

    n_plus, ties = areas(layout, cell)
    if n_plus.is_empty():
        raise ValueError(f"{cell.name} has no N+ active outside NWell")
    if ties.is_empty():
        raise ValueError(f"{cell.name} has no substrate tie")
    beyond = n_plus - grown(ties, LIMIT_UM, layout.dbu)
    return cell.name, largest_distance(n_plus, ties, layout.dbu), [polygon.bbox().to_dtype(layout.dbu) for polygon in beyond.each_merged()]


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: latchup.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        name, distance, beyond = measure(*arguments)
    except ValueError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 1
    print(f"{name}: largest distance from N+ active to a substrate tie {distance:.2f} um (LU.b, at most {LIMIT_UM:g} um)")
    if beyond:
        for box in beyond[:10]:
            print(f"  beyond {LIMIT_UM:g} um: {box}")
        print("latchup: LU.b violated")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

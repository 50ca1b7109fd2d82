import os
import sys
from pathlib import Path

kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]
os.environ.setdefault("PDK", "ihp-sg13g2")

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut size, space and inset from the box that a stack fills
CUTS = {"Via1": (0.19, 0.29, 0.06), "Via2": (0.19, 0.29, 0.06), "Via3": (0.19, 0.29, 0.06),
        "Via4": (0.19, 0.29, 0.06), "TopVia1": (0.42, 0.42, 0.42)}
LEVELS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]

# A port is a text on its metal with datatype 25, placed on a drawn shape of that net.
LABEL_DATATYPE = 25


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def device(cell, name, kind, params, x, y, rotation=0, mirror=False):
    """Places one PCell of SG13_dev, parameters as strings such as '2u'."""
    layout = cell.layout()
    master = layout.create_cell(kind, "SG13_dev", params)
    if master is None:
        raise ValueError(f"{name}: SG13_dev has no PCell {kind}")
    instance = cell.insert(pya.DCellInstArray(master.cell_index(), pya.DCplxTrans(1, rotation, mirror, x, y)))
    instance.set_property("name", name)
    return instance


def bounds(instance):
    """Drawn box of a placed instance in um."""
    return instance.dbbox()


def um(value):
    return f"{value:.3f}u"


def rect(cell, net, layer_name, x1, y1, x2, y2):
    shape = cell.shapes(layer(cell.layout(), layer_name)).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    shape.set_property("net", net)
    return shape


def square(cell, net, layer_name, x, y, half=0.25):
    rect(cell, net, layer_name, x - half, y - half, x + half, y + half)


def wire(cell, net, layer_name, points, width):
    """A named path: square ends extended by half the width, so that corners close."""
    path = pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    shape = cell.shapes(layer(cell.layout(), layer_name)).insert(path)
    shape.set_property("net", net)
    return shape


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """The kit's via stack centred on (x, y), from bottom to top metal."""
    params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
              "vt1_columns": max(1, columns // 2), "vt1_rows": max(1, rows // 2)}
    layout = cell.layout()
    master = layout.create_cell("via_stack", "SG13_dev", params)
    return cell.insert(pya.DCellInstArray(master.cell_index(), pya.DCplxTrans(1, 0, False, x, y)))


def cuts(cell, name, x1, y1, x2, y2):
    size, space, inset = CUTS[name]
    shapes = cell.shapes(layer(cell.layout(), name))

    def places(low, high):
        count = max(1, int((high - low - 2 * inset - size) // (size + space)) + 1)
        start = (low + high - count * size - (count - 1) * space) / 2
        return [start + i * (size + space) for i in range(count)]

    for x in places(x1, x2):
        for y in places(y1, y2):
            shapes.insert(pya.DBox(x, y, x + size, y + size))


def stack(cell, net, bottom, top, x1, y1, x2, y2):
    """Fills a box with metal and cuts from bottom to top metal."""
    for name in LEVELS[LEVELS.index(bottom):LEVELS.index(top) + 1]:
        if name in CUTS:
            cuts(cell, name, x1, y1, x2, y2)
        else:
            rect(cell, net, name, x1, y1, x2, y2)


def label(cell, net, layer_name, x, y):
    number, _ = LAYERS[layer_name]
    return cell.shapes(cell.layout().layer(number, LABEL_DATATYPE)).insert(pya.DText(net, x, y))


def pin(cell, net, layer_name, x1, y1, x2, y2):
    """A labelled rectangle that the level above connects to."""
    rect(cell, net, layer_name, x1, y1, x2, y2)
    label(cell, net, layer_name, (x1 + x2) / 2, (y1 + y2) / 2)


def pins(cell):
    """{net: [(metal, box in um), ...]}, for each port label the smallest drawn
    shape of its metal under it."""
    layout = cell.layout()
    found = {}
    for name in METALS:
        number, _ = LAYERS[name]
        drawn = cell.shapes(layer(layout, name))
        for text in cell.shapes(layout.layer(number, LABEL_DATATYPE)).each():
            if not text.is_text():
                continue
            point = text.dtext.trans.disp
            under = [shape.dbbox() for shape in drawn.each_overlapping(pya.DBox(point, point))]
            if under:
                found.setdefault(text.dtext.string, []).append((name, min(under, key=lambda box: box.area())))
    return found


def write(cell, path=None):
    path = Path(path) if path else BUILD / f"{cell.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    # Without timestamps a redrawn layout keeps its bytes, and with them the
    # hash that a sign-off run recorded for it.
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    cell.layout().write(str(path), options)
    return path

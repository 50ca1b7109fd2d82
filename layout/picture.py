import os
import sys
import tempfile

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
GAP_UM = 20.0
SIZE = (1400, 600)


def side_by_side(paths):
    """One layout with the top cell of each file placed left to right, bottoms aligned."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blocks")
    x = 0.0
    for path in paths:
        if not os.path.isfile(path):
            raise ValueError(f"no layout {path}")
        part = pya.Layout()
        part.read(path)
        tops = list(part.each_top_cell())
        if len(tops) != 1:
            raise ValueError(f"{path} has {len(tops)} top cells")
        cell = layout.create_cell(part.cell(tops[0]).name)
        cell.copy_tree(part.cell(tops[0]))
        box = cell.dbbox()
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    return layout


def main(arguments):
    if len(arguments) < 2:
        print("usage: picture.py PNG GDS [GDS ...]", file=sys.stderr)
        return 2
    try:
        layout = side_by_side(arguments[1:])
    except (ValueError, RuntimeError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    with tempfile.TemporaryDirectory() as folder:
        merged = os.path.join(folder, "blocks.gds")
        layout.write(merged)
        view = pya.LayoutView()
        view.load_layout(merged, 0)
        view.load_layer_props(LAYER_PROPERTIES)
        view.max_hier()
        view.zoom_fit()
        view.save_image(arguments[0], *SIZE)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

import os
import sys

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: picture.py GDS PNG [x1,y1,x2,y2]", file=sys.stderr)
        return 2
    view = pya.LayoutView()
    view.load_layout(arguments[0], 0)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    if len(arguments) == 3:
        x1, y1, x2, y2 = (float(word) for word in arguments[2].split(","))
        view.zoom_box(pya.DBox(x1, y1, x2, y2))
    view.save_image(arguments[1], 1000, 800)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

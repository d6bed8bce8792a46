# Generated picture: writes doc/budiv_div_layout.png from the GDS that make layout writes
import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"no layout at {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1600, 240)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

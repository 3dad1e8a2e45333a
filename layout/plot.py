"""Layout picture of the SMDAC core."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        print("usage: plot.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    source, picture = argv[1], argv[2]
    if not os.path.isfile(source):
        print(f"plot: no layout at {source}", file=sys.stderr)
        return 1

    # load with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # keep the picture small
    width = int(os.environ.get("PLOT_WIDTH", "1000"))
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    print(f"plot: {source} to {picture} at {width} x {height}")
    view.save_image(picture, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

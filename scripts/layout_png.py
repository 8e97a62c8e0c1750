import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, lyp, png, width=600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: layout_png.py CELL.gds LAYERS.lyp OUT.png")
    main(*sys.argv[1:])

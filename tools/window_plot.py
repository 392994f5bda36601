# ==============================================================================
# window_plot.py            picture of the window layout
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 2400
LAYERS = "sg13g2.lyp"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: window_plot.py LAYOUT.gds PICTURE.png")
    source, picture = argv[1], argv[2]
    technology = os.environ.get("KLAYOUT_PATH", "")
    properties = os.path.join(technology, "tech", LAYERS)
    if not os.path.isfile(properties):
        raise SystemExit("window_plot.py: no %s under KLAYOUT_PATH" % LAYERS)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(source, 0)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image_with_options(picture, WIDTH, height, 0, 0, 0, db.DBox(), True)


if __name__ == "__main__":
    main(sys.argv)

# ==============================================================================
# logic_plot.py             picture of the routed logic
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
LAYERS = "sg13g2.lyp"
SHOWN = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: logic_plot.py ROUTED.gds PICTURE.png")
    source, picture = argv[1], argv[2]
    if not os.path.isfile(source):
        raise SystemExit("logic_plot.py: no %s" % source)
    technology = os.environ.get("KLAYOUT_PATH", "")
    properties = os.path.join(technology, "tech", LAYERS)
    if not os.path.isfile(properties):
        raise SystemExit("logic_plot.py: no %s under KLAYOUT_PATH" % LAYERS)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(source, 0)
    view.load_layer_props(properties)

    # routing layers only, since cell interiors are noise at this scale
    entry = view.begin_layers()
    while not entry.at_end():
        layer = entry.current()
        name = layer.name.split(".")[0]
        shown = name in SHOWN and layer.name.endswith(".drawing")
        layer.visible = shown
        view.set_layer_properties(entry, layer)
        entry.next()
    view.max_hier()
    view.zoom_fit()

    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image_with_options(picture, WIDTH, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv)

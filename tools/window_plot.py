# ==============================================================================
# window_plot.py            picture of the window layout
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 2400
LAYERS = "sg13g2.lyp"
SHOWN = ("NWell", "Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "MIM")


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

    # drawing layers only, solid, so that the wiring reads at full-window scale
    entry = view.begin_layers()
    while not entry.at_end():
        layer = entry.current()
        name = layer.name.split(".")[0]
        shown = name in SHOWN and layer.name.endswith(".drawing")
        layer.visible = shown
        if shown:
            layer.dither_pattern = 0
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

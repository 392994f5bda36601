# ==============================================================================
# layout_plot.py            picture of the drawn window or the routed logic
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = "sg13g2.lyp"

# picture width, the drawing layers shown, and whether they are drawn solid
PICTURES = {
    "window": (2400, ("NWell", "Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4",
                      "Metal5", "TopMetal1", "MIM"), True),
    "logic":  (800, ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"), False),
}


def main(argv):
    if len(argv) != 4 or argv[1] not in PICTURES:
        raise SystemExit("usage: layout_plot.py %s LAYOUT.gds PICTURE.png" % "|".join(PICTURES))
    width, shown_layers, solid = PICTURES[argv[1]]
    source, picture = argv[2], argv[3]
    if not os.path.isfile(source):
        raise SystemExit("layout_plot.py: no %s" % source)
    technology = os.environ.get("KLAYOUT_PATH", "")
    properties = os.path.join(technology, "tech", LAYERS)
    if not os.path.isfile(properties):
        raise SystemExit("layout_plot.py: no %s under KLAYOUT_PATH" % LAYERS)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(source, 0)
    view.load_layer_props(properties)

    # The window's layers are drawn solid so that its wiring reads at full
    # scale; the logic shows its routing only, since cell interiors are noise.
    entry = view.begin_layers()
    while not entry.at_end():
        layer = entry.current()
        name = layer.name.split(".")[0]
        shown = name in shown_layers and layer.name.endswith(".drawing")
        layer.visible = shown
        if shown and solid:
            layer.dither_pattern = 0
        view.set_layer_properties(entry, layer)
        entry.next()
    view.max_hier()
    view.zoom_fit()

    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image_with_options(picture, width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv)

# ==============================================================================
# window_row.py             row of four windows, flat for extraction
# ==============================================================================

import sys

import klayout.db as db

WINDOWS = 4


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: window_row.py WINDOW.gds ROW.gds")
    layout = db.Layout()
    layout.read(argv[1])
    window = layout.cell("window")
    if window is None:
        raise SystemExit("window_row.py: no cell window in %s" % argv[1])
    pitch = window.dbbox().width()

    row = layout.create_cell("row")
    for index in range(WINDOWS):
        row.insert(db.DCellInstArray(window.cell_index(), db.DTrans(index * pitch, 0)))
    row.flatten(-1, True)

    # Port labels take the index of their window, so that the nets of every
    # window keep their own names after the flattening.
    for layer in layout.layer_indexes():
        for shape in list(row.shapes(layer).each()):
            if shape.is_text():
                index = min(int(shape.text_dpos.x // pitch), WINDOWS - 1)
                text = shape.text
                text.string = "w%d_%s" % (index, text.string)
                shape.text = text

    options = db.SaveLayoutOptions()
    options.add_cell(row.cell_index())
    layout.write(argv[2], options)


if __name__ == "__main__":
    main(sys.argv)

#!/usr/bin/env python3
"""Draws a layout picture (the array, the core) for the README and the datasheet:
python3 layout/png.py GDS PNG.

KLayout's own renderer (the klayout module of $PYTHON_EXE), a few drawn layers in the
kit's usual colours, no hierarchy frames. Kept small: about 900 pixels wide.
"""
import sys
import klayout.db as db
import klayout.lay as lay

# (layer, datatype): fill colour, frame colour, dither pattern index
LAYERS = [
    ((64, 20), 0x8fbc8f, 0x2e8b57, 5),    # nwell
    ((65, 20), 0x00cc66, 0x00cc66, 9),    # diff
    ((66, 20), 0xcc3333, 0xcc3333, 9),    # poly
    ((67, 20), 0x9966cc, 0x9966cc, 0),    # li1
    ((68, 20), 0x3366ff, 0x3366ff, 1),    # met1
    ((69, 20), 0xff66cc, 0xff66cc, 2),    # met2
    ((70, 20), 0x00cccc, 0x00cccc, 3),    # met3
    ((71, 20), 0x888800, 0x888800, 4),    # met4
    ((72, 20), 0xff8c00, 0xff8c00, 1),    # met5 (outline only: the supply bars and plate)
    ((89, 44), 0xffaa00, 0xff8800, 6),    # capm (MIM)
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(gds, False)
    view.max_hier()
    for (ln, dt), fill, frame, dither in LAYERS:
        p = lay.LayerPropertiesNode()
        p.source = f"{ln}/{dt}@{idx + 1}"
        p.fill_color = fill
        p.frame_color = frame
        p.dither_pattern = dither
        p.transparent = True
        view.insert_layer(view.end_layers(), p)
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = 900
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

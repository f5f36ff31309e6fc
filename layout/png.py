#!/usr/bin/env python3
# ---------------------------------------------------------------
# png.py   a small picture of a GDS: png.py LAYOUT.gds OUT.png
# ---------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer: colour, for the layers that tell the structure apart
COLOURS = {
    (1, 0): 0x40c040,     # Activ
    (5, 0): 0xd04040,     # GatPoly
    (31, 0): 0xc0c0a0,    # NWell
    (8, 0): 0x4060ff,     # Metal1
    (10, 0): 0xc060c0,    # Metal2
    (30, 0): 0x20b0b0,    # Metal3
    (50, 0): 0xb0b020,    # Metal4
    (67, 0): 0xff9020,    # Metal5
    (36, 0): 0x8060ff,    # MIM
    (126, 0): 0x909090,   # TopMetal1
    (134, 0): 0xff5050,   # TopMetal2
}
WIDTH, HEIGHT = 1600, 600


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        colour = COLOURS.get((info.layer, info.datatype))
        if colour is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{info.layer}/{info.datatype}@{index + 1}"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 5 if info.layer in (126, 134, 36) else 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(*sys.argv[1:3])

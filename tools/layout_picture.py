#!/usr/bin/env python3
"""Layout picture"""

import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom first: (layer, datatype, colour)
LAYERS = [
    (64, 20, 0x8080ff),   # nwell
    (65, 20, 0x00c000),   # diffusion
    (66, 20, 0xff0000),   # poly
    (67, 20, 0xa0a0a0),   # li1
    (68, 20, 0x0000ff),   # metal1
    (69, 20, 0xff00ff),   # metal2
    (70, 20, 0x00c0c0),   # metal3
    (89, 44, 0xffa000),   # MIM top plate
    (71, 20, 0xc08000),   # metal4
]


def main(gds, png, width=480):
    print(f"layout_picture: reading {gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(png, width, height)
    print(f"layout_picture: wrote {png} ({width} x {height})", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_picture.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])

"""Draws a GDS as a PNG with KLayout in batch mode: python3 layout/picture.py LAYOUT.gds PICTURE.png"""
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
# drawing layers of metal, vias and devices: layer, datatype, colour
LAYERS = [
    (64, 20, 0x9090ff), (65, 20, 0x40c040), (66, 20, 0xd04040), (67, 20, 0x808080),
    (68, 20, 0x4060ff), (69, 20, 0xd0a000), (70, 20, 0x30c0c0), (71, 20, 0xc040c0),
]


def main():
    source, target = sys.argv[1:3]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(source, True)
    for layer, datatype, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if layer > 67 else 0
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    view.save_image(target, WIDTH, round(WIDTH * box.height() / box.width()))


if __name__ == "__main__":
    main()

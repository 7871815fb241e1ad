"""Draws the routed sequencer from the stock flow's GDS as a PNG: devices, Metal1 to Metal5, and the supply ring outlined."""
import sys

import klayout.db as db
import klayout.lay as lay

FILLED = [  # (layer, datatype, colour)
    (31, 0, 0xE0E0E0), (1, 0, 0x20A020), (5, 0, 0xD02020), (8, 0, 0x2040F0), (10, 0, 0xB040D0),
    (30, 0, 0xE09020), (50, 0, 0x20B0B0), (67, 0, 0x806040),
]
OUTLINED = [(126, 0, 0x404040), (134, 0, 0x000000)]  # TopMetal1, TopMetal2


def add_layer(view, layer, datatype, colour, filled):
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.frame_color = colour
    props.fill_color = colour
    props.dither_pattern = 5 if filled else 1
    props.width = 1 if filled else 2
    view.insert_layer(view.end_layers(), props)


def main(gds, png, width=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour in FILLED:
        add_layer(view, layer, datatype, colour, True)
    for layer, datatype, colour in OUTLINED:
        add_layer(view, layer, datatype, colour, False)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, width, round(width * box.height() / box.width()))


if __name__ == "__main__":
    main(*sys.argv[1:3])

"""Draws a GDS as a PNG with the layers that show the structure: diffusion, poly, metals and the MIM."""
import sys

import klayout.lay as lay

LAYERS = [  # (layer, datatype, colour, filled)
    (31, 0, 0xC0C0C0, True), (1, 0, 0x20A020, True), (5, 0, 0xD02020, True), (8, 0, 0x2040F0, True),
    (10, 0, 0xB040D0, True), (128, 0, 0xD02020, True), (30, 0, 0xE09020, True), (50, 0, 0x20B0B0, True),
    (67, 0, 0x806040, True), (36, 0, 0xF0D000, True), (126, 0, 0x404040, True),
]


def draw(gds, png, layers, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour, filled in layers:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 5 if filled else 1
        props.width = 1 if filled else 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, width, round(width * box.height() / box.width()))


if __name__ == "__main__":
    draw(*sys.argv[1:3], LAYERS, 900)

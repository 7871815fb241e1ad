"""Draws the routed sequencer from the stock flow's GDS as a PNG: devices, Metal1 to Metal5, and the supply ring outlined."""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from plot_layout import draw  # noqa: E402

LAYERS = [  # (layer, datatype, colour, filled)
    (31, 0, 0xE0E0E0, True), (1, 0, 0x20A020, True), (5, 0, 0xD02020, True), (8, 0, 0x2040F0, True),
    (10, 0, 0xB040D0, True), (30, 0, 0xE09020, True), (50, 0, 0x20B0B0, True), (67, 0, 0x806040, True),
    (126, 0, 0x404040, False), (134, 0, 0x000000, False),  # TopMetal1, TopMetal2
]

if __name__ == "__main__":
    draw(*sys.argv[1:3], LAYERS, 800)

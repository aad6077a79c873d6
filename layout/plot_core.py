#!/usr/bin/env python3
"""Renders build/gds/lirano_core.gds to doc/img/core_layout.png with KLayout (run with $PYTHON_EXE)."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = [  # layer, fill colour, drawn bottom to top
    ("31/0", 0xa5d6a7), ("1/0", 0x2e7d32), ("128/0", 0x8d6e63), ("5/0", 0xd32f2f),
    ("8/0", 0x1e88e5), ("10/0", 0x8e24aa), ("30/0", 0x00897b), ("50/0", 0xf9a825),
    ("36/0", 0x616161), ("134/0", 0xef6c00),
    ("30/25", 0x000000), ("50/25", 0x000000), ("67/25", 0x000000),
    ("134/25", 0x000000),
]


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "lirano_core.gds")
    target = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "img", "core_layout.png")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "4")
    view.set_config("text-font", "0")
    view.load_layout(source, False)
    view.clear_layers()
    for source_layer, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = source_layer
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 700, 700)


if __name__ == "__main__":
    main()

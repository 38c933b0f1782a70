#!/usr/bin/env python3
"""Writes doc/ilm_column_layout.png from the drawn GDS (make layout first)."""
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 layers shown, bottom to top, with their colours
LAYERS = [
    ((64, 20), "nwell", 0x9ea0c8), ((65, 20), "diff", 0x2fb34a), ((65, 44), "tap", 0x6ad17c),
    ((66, 20), "poly", 0xd02020), ((67, 20), "li", 0x8a5a2b), ((68, 20), "met1", 0x3060e0),
    ((69, 20), "met2", 0xd040d0), ((70, 20), "met3", 0x30c0c0), ((71, 20), "met4", 0xe0a020),
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ilm_cells.gds"
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/ilm_column_layout.png"
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 400, 900)


if __name__ == "__main__":
    main()

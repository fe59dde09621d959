#!/usr/bin/env python3
"""Render a GDS file to a small PNG: python3 tools/layout_png.py IN.gds OUT.png"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layer, fill colour, shown from the bottom up
LAYERS = [
    ((64, 20), 0xb8d8b8, "nwell"),
    ((65, 20), 0x40a040, "diff"),
    ((65, 44), 0x70c070, "tap"),
    ((66, 20), 0xd03030, "poly"),
    ((67, 20), 0x9060c0, "li1"),
    ((68, 20), 0x3070e0, "met1"),
    ((69, 20), 0xe070c0, "met2"),
    ((70, 20), 0x30b0b0, "met3"),
    ((89, 44), 0xe0a020, "capm"),
    ((71, 20), 0x806020, "met4"),
]

WIDTH = 900


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: layout_png.py IN.gds OUT.png\n")
        return 2
    source, target = argv[1], argv[2]
    if not os.path.isfile(source) or os.path.getsize(source) == 0:
        sys.stderr.write(f"layout_png: no GDS at {source}\n")
        return 1

    layout = db.Layout()
    try:
        layout.read(source)
    except Exception as error:
        sys.stderr.write(f"layout_png: cannot read {source}: {error}\n")
        return 1
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        sys.stderr.write(f"layout_png: {source} has no single non-empty top cell\n")
        return 1
    top = tops[0]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    view.active_cellview().cell_name = top.name
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()

    box = top.dbbox()
    height = max(100, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.save_image(target, WIDTH, height)
    if not os.path.isfile(target) or os.path.getsize(target) == 0:
        sys.stderr.write(f"layout_png: no image written to {target}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
